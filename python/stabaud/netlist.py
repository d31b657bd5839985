"""Reading the leaf netlists that sign-off hands a command bench.

SIGNOFF_NETLIST is a file of .include lines (sign-off's cells.spice); a bench that checks a cell's ports needs
the text of the files it includes.

    include_text(path) -> the text with every .include line replaced by the included file's text (nested up
                          to 8 deep; a relative path is taken from the including file's folder)
    subckt_ports(text, name) -> the port names of `.subckt name` in text (parameters left out), or None
    subckt_params(text, name) -> {parameter: default text} of `.subckt name`: those on its .subckt line and
                          those its own .param lines define (ngspice takes both as the subcircuit's parameters
                          with defaults, which an X line may set), or None where text has no such subcircuit
    instance_params(text, name) -> [(instance, {parameter: value text})] of the X lines that call `name`
    unknown_instance_params(text, name, cell_text) -> [(instance, parameter)] that an X line of `name` in
                          text sets and the subcircuit in cell_text does not define: ngspice drops such a
                          parameter without a word, so a misspelt size would leave the default in place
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


def _joined(text):
    """Lines with continuation lines ('+') joined and comments ('*' lines, '$ ...' tails) left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].rstrip()
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _assignments(words):
    """{name: value} of the name=value words (names in lower case)."""
    out = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            if not name or not value:
                raise NetlistError(f"a parameter word {word!r} without a name or a value")
            out[name.lower()] = value
    return out


def subckt_params(text, name):
    lines = _joined(text)
    start = next((k for k, line in enumerate(lines) if len(line.split()) >= 2
                  and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()), None)
    if start is None:
        return None
    params = _assignments(lines[start].split()[2:])
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".ends":
            return params
        if head == ".subckt":
            raise NetlistError(f".subckt {name}: a nested .subckt before its .ends")
        if head == ".param":
            params.update(_assignments(re.sub(r"\s*=\s*", "=", " ".join(words[1:])).split()))
    raise NetlistError(f".subckt {name} has no .ends")


def instance_params(text, name):
    out = []
    for line in _joined(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if plain and plain[-1].lower() == name.lower():
            out.append((words[0], _assignments(words[1:])))
    return out


def unknown_instance_params(text, name, cell_text):
    known = subckt_params(cell_text, name)
    if known is None:
        raise NetlistError(f"no .subckt {name} to check its instances against")
    return [(inst, param) for inst, params in instance_params(text, name) for param in params
            if param not in known]
