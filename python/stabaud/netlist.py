"""Reading the leaf netlists that sign-off hands a command bench.

SIGNOFF_NETLIST is a file of .include lines (sign-off's cells.spice); a bench that checks a cell's ports needs
the text of the files it includes.

    include_text(path) -> the text with every .include line replaced by the included file's text (nested up
                          to 8 deep; a relative path is taken from the including file's folder)
    subckt_ports(text, name) -> the port names of `.subckt name` in text (parameters left out), or None
"""

import re
from pathlib import Path

MAX_DEPTH = 8
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?([^"'\s]+)["']?""")


class NetlistError(ValueError):
    """A netlist file that is missing or includes too deep."""


def include_text(path, depth=0):
    path = Path(path)
    if depth > MAX_DEPTH:
        raise NetlistError(f"{path}: .include nested too deep")
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist file")
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            child = Path(match[1])
            if not child.is_absolute():
                child = path.parent / child
            out.append(include_text(child, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    return [word for word in match[1].split() if "=" not in word] if match else None
