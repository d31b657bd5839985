"""The SIGNOFF_* variables that sign-off gives a command bench, read in one place.

    read(names, numbers=(), files=(), folders=(), error=SignoffEnvError, environ=None) -> {name.lower(): value}
        names: the variables without their prefix (e.g. "HEADER", "VDD", "DIR"); each must be set and not empty.
        numbers: those read as finite floats; files: those that must name a file, folders: a folder (both given
        as resolved Paths); the others as their text. Raises `error` (an exception class, called with the
        message) naming the variable: "environment: SIGNOFF_X, SIGNOFF_Y not set (sign-off sets them)",
        "environment: SIGNOFF_VDD is 'abc', not a number", "... is not a file", "... is not a folder". The
        messages hold no `name=value` (sign-off reads such lines of a command bench as figures).
        environ: a mapping to read instead of os.environ (tests).

    cores() -> the count of cores this process may run on (os.sched_getaffinity), at least 1
    share(part, cores=None) -> a bench's count of processes at once: `part` (0 < part <= 1) of the machine's
        cores, rounded down, at least 1 (4 of 8 cores for a half, 1 of 2 for a quarter). Every bench takes its
        process counts from it, so that a machine with fewer cores runs fewer processes, not a constant.
    Slots(base, total) -> at most `total` runs at once, `base` of them at the bench's priority and the others at
        nice EXTRA_NICE, the oldest of those set back to the bench's priority as a place at it frees: slot() is a
        context manager that waits for a place and gives that run's Slot (ngspice.run and ngspice.call take it).
        In sign-off's spec check every bench runs at once and a nice-10 process gets about a tenth of a nice-0
        one's share of a core, so a bench's runs beyond its base take what the others leave and no other bench's
        single long run (a lane's transistor deck, the DFE bench) waits behind them; where the bench runs alone (a
        planted fault's run, the spec check's last minutes) they run at the speed of the others, and none waits at
        the lower priority once a place at the bench's own is free.
"""

import contextlib
import math
import os
import threading
from pathlib import Path

PREFIX = "SIGNOFF_"


class SignoffEnvError(RuntimeError):
    """A SIGNOFF_* variable that is missing or can't be read."""


def read(names, numbers=(), files=(), folders=(), error=SignoffEnvError, environ=None):
    environ = os.environ if environ is None else environ
    names = list(names)
    stray = [n for n in (*numbers, *files, *folders) if n not in names]
    if stray:
        raise ValueError(f"signoff_env.read: {', '.join(stray)} not among the names")
    missing = [PREFIX + n for n in names if not environ.get(PREFIX + n)]
    if missing:
        raise error(f"environment: {', '.join(missing)} not set (sign-off sets them)")
    env = {}
    for n in names:
        var, text = PREFIX + n, environ[PREFIX + n]
        value = text
        if n in numbers:
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise error(f"environment: {var} is {text!r}, not a number")
        elif n in files:
            value = Path(text).resolve()
            if not value.is_file():
                raise error(f"environment: {var} is {text!r}, not a file")
        elif n in folders:
            value = Path(text).resolve()
            if not value.is_dir():
                raise error(f"environment: {var} is {text!r}, not a folder")
        env[n.lower()] = value
    return env


def cores():
    """The count of cores this process may run on, at least 1."""
    return max(1, len(os.sched_getaffinity(0)))


def share(part, cores=None):
    """`part` (0 < part <= 1) of the machine's cores (or of `cores`), rounded down, at least 1."""
    if isinstance(part, bool) or not isinstance(part, (int, float)) or not 0 < part <= 1:
        raise ValueError(f"share: part {part!r} is not a number in (0, 1]")
    n = globals()["cores"]() if cores is None else cores
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"share: cores {n!r} is not a whole count of at least 1")
    return max(1, int(n * part))


EXTRA_NICE = 10


class Slot:
    """One run's place in a Slots: launch() gives the niceness to start it with, started(pid) records its process;
    a run at EXTRA_NICE is set back to the bench's own niceness when Slots promotes it."""

    def __init__(self, slots, nice):
        self._slots, self.nice, self.pid, self._launched = slots, nice, None, None

    def launch(self):
        with self._slots._lock:
            self._launched = self.nice
            return self.nice

    def started(self, pid):
        with self._slots._lock:
            self.pid = pid
            if self._launched and not self.nice:      # promoted between its launch and now
                _renice(pid)


def _renice(pid):
    """The process pid at this process's own niceness (a run promoted from EXTRA_NICE); where that is not allowed
    (a user who may not raise a priority) or the process has ended, it stays as it is."""
    try:
        os.setpriority(os.PRIO_PROCESS, pid, os.getpriority(os.PRIO_PROCESS, 0))
    except (PermissionError, ProcessLookupError, OSError):
        pass


class Slots:
    """At most `total` runs at once, `base` of them at the bench's niceness and the others at EXTRA_NICE; where a run
    at the bench's niceness ends while runs at EXTRA_NICE go on, the oldest of them is set back to the bench's."""

    def __init__(self, base, total):
        for name, n in (("base", base), ("total", total)):
            if isinstance(n, bool) or not isinstance(n, int) or n < 1:
                raise ValueError(f"Slots: {name} {n!r} is not a whole count of at least 1")
        self.base, self.total = min(base, total), total
        self._free = threading.Semaphore(total)
        self._lock = threading.Lock()
        self._plain = 0              # runs in flight at the bench's niceness
        self._extras = []            # the runs at EXTRA_NICE, oldest first

    @contextlib.contextmanager
    def slot(self):
        """Wait for a place; yield its Slot (its nice: 0 while fewer than `base` runs at 0 are in flight, else
        EXTRA_NICE)."""
        self._free.acquire()
        with self._lock:
            handle = Slot(self, 0 if self._plain < self.base else EXTRA_NICE)
            if handle.nice:
                self._extras.append(handle)
            else:
                self._plain += 1
        try:
            yield handle
        finally:
            with self._lock:
                if handle.nice:
                    self._extras.remove(handle)
                else:
                    self._plain -= 1
                    while self._plain < self.base and self._extras:
                        up = self._extras.pop(0)
                        up.nice = 0
                        self._plain += 1
                        if up.pid is not None and up._launched:
                            _renice(up.pid)
            self._free.release()
