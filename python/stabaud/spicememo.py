"""A store of finished ngspice runs of the block runs, keyed by everything that decides their result.

The lane and the model bench make the same block runs at a corner, and a planted circuit fault changes only the
runs whose decks reach the block it patches. A run whose deck, included files and reached subcircuits are the
same, byte for byte, as those of a run already made gives the same result (ngspice in batch, one thread, seeds
in the deck): its files are taken from the store instead of running it again.

    lookup_or_run(deck_text, folder, name, deck_file, run, read, on_hit=None) -> result
        key = run_key(deck_text, folder). With no key (see below) or with STABAUD_SPICE_MEMO=off: run().
        Otherwise, under a lock of the key (fcntl, so that two benches or two threads wanting the same run make
        it once): where the store holds the run with all its files (NAME.log, kept as `run.log`, and every file
        its wrdata lines write), they are copied into folder, deck_file is written with deck_text, on_hit() is
        called and read() gives the result from them; else run() makes it in folder, and once it has returned
        (a failed run raises, and nothing is stored) its files are stored. The store: STABAUD_SPICE_MEMO,
        default build/spice_memo/ under the project's root.

    run_key(deck_text, folder) -> hex digest, or None
        sha256 of: this module's KEY_VERSION; ngspice's path, size and modification time; the .spiceinit that
        the run reads (folder's, or SPICE_USERINIT_DIR's); every line of the deck outside .subckt definitions
        but comments and blank lines (the title line among them: it changes no result), with each `.include
        FILE` replaced by that file's own lines, recursively (so the folder's path and the
        files' paths don't count, their contents do); and, by name, the text of every subcircuit that the deck
        reaches through X instances, from the deck and its included files. A subcircuit defined elsewhere but
        not reached doesn't count. None (the run is simply made) where the deck can't be read with certainty:
        an included file that is missing, `.lib`, `source` or `write` lines, an X instance of a subcircuit that
        is not defined (or defined twice with different texts), a nested .subckt or an unclosed one.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KEY_VERSION = "stabaud-spicememo-1"

_INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+("?)([^"\s]+)\1\s*$', re.IGNORECASE)
_WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
_REFUSE = re.compile(r"^\s*(\.lib\b|source\b|write\b)", re.IGNORECASE)


class NoKey(Exception):
    """The deck can't be keyed with certainty; it is run without the store."""


def store_dir():
    where = os.environ.get("STABAUD_SPICE_MEMO", "")
    if where.lower() == "off":
        return None
    return Path(where) if where else ROOT / "build" / "spice_memo"


def logical_lines(text):
    """Lines with ngspice's '+' continuations joined to the line before."""
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def instance_subckt(line):
    """The subcircuit name of an X instance line (lower case), or None for another line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    names = []
    for token in tokens[1:]:
        if token.lower() == "params:":
            break
        if "=" in token:
            continue
        names.append(token)
    if not names:
        raise NoKey(f"an X instance with no subcircuit name: {line.strip()!r}")
    return names[-1].lower()


class _Reader:
    def __init__(self):
        self.top = []        # lines outside subcircuits, includes inlined
        self.defs = {}       # name -> text
        self.seen = set()    # files on the include stack (a loop is refused)

    def text(self, text, base):
        inside, depth = None, 0
        for line in logical_lines(text):
            low = line.strip().lower()
            if _REFUSE.match(line):
                raise NoKey(f"a line this store doesn't key: {line.strip()!r}")
            if low.startswith(".subckt"):
                if inside is not None:
                    raise NoKey("a nested .subckt")
                parts = line.split()
                if len(parts) < 2:
                    raise NoKey(f"a .subckt with no name: {line.strip()!r}")
                inside, depth = [line], 1
                name = parts[1].lower()
                continue
            if inside is not None:
                inside.append(line)
                if low.startswith(".ends"):
                    body = "\n".join(inside)
                    if self.defs.get(name, body) != body:
                        raise NoKey(f"subcircuit {name} defined twice with different texts")
                    self.defs[name] = body
                    inside = None
                continue
            m = _INCLUDE.match(line)
            if m:
                self.file(_resolve(m.group(2), base))
                continue
            if low.startswith("*") or not low:
                continue             # a comment or blank line outside subcircuits (the deck's title among them)
            self.top.append(line)
        if inside is not None:
            raise NoKey("a .subckt with no .ends")

    def file(self, path):
        if path in self.seen:
            raise NoKey(f"{path} includes itself")
        self.seen.add(path)
        self.top.append(f"* <include {path.name}>")
        self.text(path.read_text(errors="replace"), path.parent)
        self.top.append("* </include>")
        self.seen.discard(path)


def _resolve(name, base):
    path = Path(name)
    for candidate in ([path] if path.is_absolute() else [Path(base) / path]):
        if candidate.is_file():
            return candidate.resolve()
    raise NoKey(f"included file {name} not found from {base}")


def reached(top, defs):
    """Names of the subcircuits that the lines `top` reach through X instances, directly or inside others."""
    todo = [n for n in (instance_subckt(line) for line in top) if n]
    found = set()
    while todo:
        name = todo.pop()
        if name in found:
            continue
        if name not in defs:
            raise NoKey(f"X instance of subcircuit {name}, defined nowhere in the deck or its files")
        found.add(name)
        todo += [n for n in (instance_subckt(line) for line in defs[name].splitlines()[1:]) if n]
    return sorted(found)


def _spiceinit(folder):
    where = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(where) / ".spiceinit" if where else Path(folder) / ".spiceinit"
    return path.read_text(errors="replace") if path.is_file() else "<no .spiceinit>"


def _ngspice_stamp():
    path = shutil.which("ngspice")
    if path is None:
        return "<no ngspice>"
    st = os.stat(path)
    return f"{os.path.realpath(path)} {st.st_size} {st.st_mtime_ns}"


def run_key(deck_text, folder):
    try:
        reader = _Reader()
        reader.text(deck_text, Path(folder))
        names = reached(reader.top, reader.defs)
    except NoKey:
        return None
    h = hashlib.sha256()
    for part in (KEY_VERSION, _ngspice_stamp(), _spiceinit(folder), *reader.top):
        h.update(part.encode() + b"\n")
    for name in names:
        h.update(f"<subckt {name}>\n".encode() + reader.defs[name].encode() + b"\n")
    return h.hexdigest()


def outputs(deck_text):
    """The files that the deck's wrdata lines write, relative to the run's folder."""
    return sorted({m.group(1) for m in (_WRDATA.match(line) for line in logical_lines(deck_text)) if m})


def lookup_or_run(deck_text, folder, name, deck_file, run, read, on_hit=None):
    store = store_dir()
    key = run_key(deck_text, folder) if store is not None else None
    if key is None:
        return run()
    folder = Path(folder)
    files = outputs(deck_text)
    if any(Path(f).is_absolute() or ".." in Path(f).parts for f in files):
        return run()
    entry = store / key[:2] / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file() and all((entry / "out" / f).is_file() for f in files) and \
                (entry / "run.log").is_file():
            Path(folder, deck_file).write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
            shutil.copyfile(entry / "run.log", folder / f"{name}.log")
            for f in files:
                (folder / f).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(entry / "out" / f, folder / f)
            if on_hit is not None:
                on_hit()
            return read()
        result = run()
        tmp = entry.parent / f"{key}.tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        (tmp / "out").mkdir(parents=True)
        shutil.copyfile(folder / f"{name}.log", tmp / "run.log")
        for f in files:
            (tmp / "out" / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / f, tmp / "out" / f)
        (tmp / "done").write_text(f"{name}\n")
        shutil.rmtree(entry, ignore_errors=True)
        tmp.rename(entry)
        return result
