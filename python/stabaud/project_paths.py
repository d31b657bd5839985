"""Paths as the project's files and plots write them: relative to the project, never a machine path.

    shown(path) -> str
        A relative path as it is; an absolute one relative to the project where it lies in it; in another copy of
        the project (a clean clone's run), from the first of its parts that names one of the project's top
        folders (tests/cases/..., build/...); else its last part alone, followed by OUTSIDE.
    in_text(text) -> the text with every absolute path in it (a word that starts with /) replaced by shown(path)
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTSIDE = " (outside the project)"
_ABSOLUTE = re.compile(r"(?<![\w.~/-])/[^\s,;:()\[\]'\"`]+")


def shown(path):
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        pass
    parts = path.parts
    for i, part in enumerate(parts[1:-1], start=1):
        if (ROOT / part).is_dir():
            return str(Path(*parts[i:]))
    return path.name + OUTSIDE


def in_text(text):
    def one(match):
        word = match[0]
        stop = word.rstrip(".")          # a sentence's full stop after a path is not part of it
        return shown(stop) + word[len(stop):]
    return _ABSOLUTE.sub(one, text)
