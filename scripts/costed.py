#!/usr/bin/env python3
"""Run a command bench and write what it cost into its run folder.

    .venv/bin/python scripts/costed.py COMMAND [ARG ...]

Sign-off's configuration runs each command bench through this: it runs COMMAND with the bench's standard
streams (its figures pass through unchanged), waits for it, and writes SIGNOFF_DIR/bench_cost.txt with the
start and end (seconds since the epoch), the wall time and the CPU time of COMMAND and every process under it
that was waited for (user + system, from getrusage of the children), one `name value` line each. It exits with
COMMAND's exit status (128 + N for a signal N), so a failed bench still fails; a SIGTERM or SIGINT is passed on
to COMMAND. It prints nothing of its own on stdout (sign-off reads `name = value` lines there as figures).
scripts/run_timeline.py reads these files.
"""

import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

COST_FILE = "bench_cost.txt"


def main(argv):
    if not argv:
        print("costed: no command given", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("costed: SIGNOFF_DIR is not set to a folder (sign-off sets it)", file=sys.stderr)
        return 2
    start = time.time()
    try:
        child = subprocess.Popen(argv)
    except OSError as err:
        print(f"costed: can't run {argv[0]}: {err}", file=sys.stderr)
        return 2
    for sig in (signal.SIGTERM, signal.SIGINT):
        signal.signal(sig, lambda s, _f: child.send_signal(s))
    rc = child.wait()
    end = time.time()
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = {"start_s": f"{start:.3f}", "end_s": f"{end:.3f}", "wall_s": f"{end - start:.3f}",
             "cpu_s": f"{ru.ru_utime + ru.ru_stime:.3f}", "exit": str(rc)}
    (Path(folder) / COST_FILE).write_text("".join(f"{k} {v}\n" for k, v in lines.items()))
    return rc if rc >= 0 else 128 - rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
