"""Run ngspice in batch in a folder, and read the files that its wrdata command writes.

    run(deck_text, folder, name, timeout_s=None, slot=None) -> log_text
        Writes FOLDER/NAME.cir, runs `ngspice -b NAME.cir` in FOLDER with stdout and stderr into
        FOLDER/NAME.log, and returns the log's text. Raises NgspiceError when the run did not finish:
        non-zero exit, time-out, no end-of-run line in the log, or a line with `Error`, `aborted` or
        `Timestep too small` (an aborted run can exit 0, so the log decides). slot: the run's place in a
        signoff_env.Slots (its niceness, and its process for a promotion), or None.

    call(command, cwd, stdout, timeout_s=None, slot=None) -> return code: one process so, stdin closed;
        subprocess.TimeoutExpired past timeout_s (the process killed).
        One thread: unless SPICE_USERINIT_DIR is set (then ngspice reads the .spiceinit there, as under
        sign-off), FOLDER gets a .spiceinit with `set num_threads=1` and the ASAP7 OSDI line
        (`osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`; PDK_ROOT must be set).

    read_wrdata(path, names) -> {name: numpy array}
        Reads a wrdata file written with `set wr_vecnames` and `set wr_singlescale` (one scale column,
        then one column per real vector, two (real, imaginary) per complex vector) and returns the named
        columns, complex vectors as complex arrays. Names match case-insensitively, as wrdata wrote them
        (e.g. "time", "frequency", "v(out)", "i(vdd)"); the keys are the names asked for. Raises
        NgspiceError for a missing or empty file, a missing name, or rows that do not parse.

    klu_then_default(first, again, folder, name, errors, retry_if=None, how=...) -> (result, note)
        The KLU run with the default solver as its fallback: first() makes run NAME in FOLDER with KLU and
        returns its result. Where it raises one of `errors` (and retry_if(), when given, is true; else the error
        is raised again), FOLDER/NAME.log is kept as NAME_klu_failed.log and again(error) makes the run with the
        default solver; its error, if any, is raised. note is None when the KLU run gave the result, else the
        line for the run's details: "NAME: the KLU run failed (the error's first line); HOW".
"""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"

# evidence that ngspice got to the end: batch decks print the totals, .control decks the note or `done`
_END = re.compile(r"(Total elapsed time|Simulation executed from \.control section|ngspice-\d+ done)")
_FAIL = re.compile(r"(\bError\b|\bERROR\b|aborted|Timestep too small|timestep too small)")


class NgspiceError(RuntimeError):
    """An ngspice run that did not finish, or an output file that can't be read."""


def pdk_root():
    """The kit's folder, $PDK_ROOT: it must be set (no default path is assumed)."""
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise NgspiceError("PDK_ROOT is not set: it names the folder that holds the asap7 kit")
    return pdk


def spiceinit_text():
    """The .spiceinit that run() writes: one thread, and the ASAP7 BSIM-CMG OSDI model."""
    pdk = pdk_root()
    return f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def write_spiceinit(folder):
    """FOLDER/.spiceinit with spiceinit_text(), written only where it differs and then by a rename: runs started
    side by side in one folder must never read it half written (an ngspice that reads it empty loads no
    BSIM-CMG and fails on its first device)."""
    path = Path(folder) / ".spiceinit"
    text = spiceinit_text()
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}.part")
    part.write_text(text)
    os.replace(part, path)
    return path


def run(deck_text, folder, name, timeout_s=None, slot=None):
    """Run deck_text as FOLDER/NAME.cir in batch; return the log text (also in FOLDER/NAME.log)."""
    if not re.match(r"^[A-Za-z0-9_.-]+$", name):
        raise ValueError(f"run name {name!r}: letters, digits, '_', '.', '-' only")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_spiceinit(folder)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    try:
        with open(log, "w") as out:
            code = call([NGSPICE, "-b", deck.name], folder, out, timeout_s, slot)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck}: no end within {timeout_s} s (log {log})") from None
    except FileNotFoundError:
        raise NgspiceError(f"{NGSPICE} is not on PATH") from None
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if _FAIL.search(line)]
    if code != 0:
        detail = "; ".join(bad[:3]) or f"see {log}"
        raise NgspiceError(f"{deck}: ngspice exited {code}: {detail}")
    if bad:
        raise NgspiceError(f"{deck}: {'; '.join(bad[:3])} (log {log})")
    if not _END.search(text):
        raise NgspiceError(f"{deck}: the log has no end-of-run line (log {log})")
    return text


def call(command, cwd, stdout, timeout_s=None, slot=None):
    """Run command in cwd, stdout and stderr into the file `stdout`, at the niceness of `slot` (a signoff_env.Slot;
    None: this process's); its return code. Past timeout_s the process is killed and TimeoutExpired raised."""
    nice = slot.launch() if slot is not None else 0
    proc = subprocess.Popen(niced(command, nice), cwd=cwd, stdout=stdout, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL)
    if slot is not None:
        slot.started(proc.pid)
    try:
        return proc.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        raise


def niced(command, nice):
    """command under `nice -n NICE` where nice is not 0 (a whole count)."""
    if isinstance(nice, bool) or not isinstance(nice, int) or not 0 <= nice <= 19:
        raise ValueError(f"nice {nice!r}: a whole count 0..19")
    return ["nice", "-n", str(nice), *command] if nice else list(command)


def read_wrdata(path, names):
    """The columns `names` of the wrdata file at `path`, as numpy arrays (complex for complex vectors)."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise NgspiceError(f"{path}: no data (needs a header from `set wr_vecnames` and rows)")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise NgspiceError(f"{path}: a row does not parse as numbers (is `set wr_vecnames` set?)") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise NgspiceError(f"{path}: {len(header)} names but rows of other lengths "
                           "(needs `set wr_singlescale`)")
    # a complex vector's name appears twice in a row: real part, then imaginary part
    columns = {}
    k = 0
    while k < len(header):
        key = header[k].lower()
        if k + 1 < len(header) and header[k + 1].lower() == key:
            col = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            col = data[:, k]
            k += 1
        columns.setdefault(key, col)
    out = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise NgspiceError(f"{path}: no column {name!r} (has {', '.join(header)})")
        out[name] = columns[key]
    return out


def klu_then_default(first, again, folder, name, errors, retry_if=None, how="made again with the default solver"):
    try:
        return first(), None
    except errors as error:
        if retry_if is not None and not retry_if():
            raise
        log = Path(folder) / f"{name}.log"
        if log.is_file():
            log.replace(Path(folder) / f"{name}_klu_failed.log")
        first_line = (str(error).splitlines() or [type(error).__name__])[0]
        return again(error), f"{name}: the KLU run failed ({first_line}); {how}"
