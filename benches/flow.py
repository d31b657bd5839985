#!/usr/bin/env python3
"""The logic's flow bench: stabaud_logic through the stock OpenROAD flow on asap7, judged on the routed design.

Sign-off runs it as the command bench `flow` with no corner (the flow times its own slow and fast corners). It
runs the flow (flow/Makefile: synthesis to the final report, OpenROAD-flow-scripts, on NUM_CORES cores) into
$SIGNOFF_DIR/work (or build/flow/work), then prints exactly ten figures:

    route_violations     violations of the final route: the list in 5_route_drc.rpt, the DRC report that the
                         detailed router writes at its end (its log's last count must agree)
    setup_slack_slow_ns  worst setup and hold slack, ns, each corner in an openroad session of its own with
    hold_slack_slow_ns   only that corner's Liberty (the flow's SLOW_LIB_FILES, FAST_LIB_FILES) on the routed
    setup_slack_fast_ns  6_final.odb with its OpenRCX parasitics 6_final.spef, the flow's SDC (with its derate)
    hold_slack_fast_ns   read with the clock tree built (flow/sta_corner.tcl): report_worst_slack -max / -min,
                         checked against report_checks -path_delay max / min
    code_setup_slack_slow_ns, code_hold_slack_slow_ns, code_setup_slack_fast_ns, code_hold_slack_fast_ns
                         the same sessions' worst setup and hold slack, ns, of the paths to the interpolator
                         code outputs (pii, piq, pia) alone: their bound in flow/constraint.sdc
    derate_pct           the derate of the SDC that the flow read (its copy 1_2_yosys.sdc, which must be the
                         project's flow/constraint.sdc): the least distance of an early or late derate from 1, %

and as plain text the area, cell count, utilisation (6_report.log) and power (6_finish.rpt, report_power with
ck2 at 2 GHz and clk_word at 500 MHz, at each corner), its run time and peak memory, also written to
flow_summary.json in the run folder. Logs and reports stay in the run folder. It exits non-zero, with the
reason, when the flow fails, a report is missing or doesn't parse, a corner's Liberty list names another corner
(SS for slow, FF for fast), or check_setup finds an unclocked register or an unconstrained endpoint other than
the clk_word port (the clock itself, which takes no data delay).

    python3 benches/flow.py [--dir DIR] [--reuse] [--cores N]
    python3 benches/flow.py --sdc-only [--dir DIR]

--reuse reads an earlier run of the flow in DIR/work (a check of the readers outside sign-off); without it the flow
runs from synthesis in a fresh DIR/work. --cores N runs the flow on N threads instead of every core that the
process may run on (signoff_env.share(1.0)).

--sdc-only runs no flow: it prints derate_pct alone, of the SDC that flow/config.mk gives the flow (its SDC_FILE,
as ORFS's make prints it), read as above (sign-off's bench flow_sdc). The derate is a number of the constraints,
which the flow copies unchanged into 1_2_yosys.sdc and times with; so a slip in it is caught in seconds by this
bench instead of by a whole flow.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import flow_reports as fr  # noqa: E402
from stabaud import signoff_env  # noqa: E402

def flow_home():
    """OpenROAD-flow-scripts' flow folder, $FLOW_HOME: it must be set (no default path is assumed)."""
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise CantRun("FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder, with the asap7 platform")
    return Path(home)


def signoff_sdc_tcl():
    """The helper that the SDC sources (signoff's at_mean_arrival): sdc.tcl beside the signoff command's folder,
    found from the command on PATH, or $SIGNOFF_SDC_TCL where set."""
    given = os.environ.get("SIGNOFF_SDC_TCL", "")
    if given:
        path = Path(given)
    else:
        command = shutil.which("signoff")
        if command is None:
            raise CantRun("signoff is not on PATH, and the SDC sources its sdc.tcl")
        path = Path(command).resolve().parent.parent / "sdc.tcl"
    if not path.is_file():
        raise CantRun(f"signoff's sdc.tcl is not at {path}")
    return str(path)
DESIGN = "stabaud_logic"
PLATFORM = "asap7"
# corner, the flow's variable with its Liberty files, the kit's process corner that each file must name
CORNERS = (("slow", "SLOW_LIB_FILES", "_SS_"), ("fast", "FAST_LIB_FILES", "_FF_"))
# The flow's threads: every core this process may run on (signoff_env.share(1.0)), --cores to override. The
# detailed router is the flow's longest step and scales with them: 2,734 s of CPU in 422 s of wall time on 8
# threads, the whole flow 13.0 minutes and this bench 13.4 minutes for 3,323 s of CPU (this bench, 2026-12-21,
# commit d98edfb, a load average of 1.7 to 7.1 beside it; 16.3 minutes for the flow on 2026-12-20 before the
# settings of flow/config.mk that skip its stage reports and late repairs). Beside the other benches at the
# start of sign-off the threads share the cores with them.
NUM_CORES = signoff_env.share(1.0)


class CantRun(Exception):
    pass


def say(text):
    """Plain text on stdout, with no '=' so that no line reads as a figure."""
    print(str(text).replace("=", ":"), flush=True)


def openroad_exe():
    built = flow_home().parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if built.is_file() and os.access(built, os.X_OK):
        return str(built)
    found = shutil.which("openroad")
    if not found:
        raise CantRun("openroad is not installed (neither under $FLOW_HOME/../tools nor on PATH)")
    return found


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise CantRun(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


def orfs_vars(work, names):
    """The flow's own values of some ORFS variables (make print-NAME with flow/config.mk)."""
    cmd = ["make", "--no-print-directory", "-f", str(flow_home() / "Makefile"), "DESIGN_CONFIG=flow/config.mk",
           f"WORK_HOME={work}"] + [f"print-{n}" for n in names]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise CantRun(f"make print-... failed: {run.stderr[-1000:]}")
    found = {}
    for line in run.stdout.splitlines():
        m = re.match(r"^([A-Z_]+): (.*)$", line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2).split()
    for n in names:
        if not found.get(n):
            raise CantRun(f"the flow's configuration gives no {n}")
    return found


def run_flow(folder, work, cores):
    """flow/Makefile from synthesis to the final report; returns (seconds, peak memory in MB of the largest
    process)."""
    for tool in ("make",):
        if shutil.which(tool) is None:
            raise CantRun(f"{tool} is not on PATH")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = folder / "flow.log"
    say(f"flow: make -f flow/Makefile FLOW_WORK:{work} NUM_CORES:{cores} (log {log})")
    t0 = time.monotonic()
    with open(log, "w") as out:
        rc = subprocess.run(["make", "-f", "flow/Makefile", f"FLOW_WORK={work}", f"NUM_CORES={cores}"],
                            cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                            env=dict(os.environ, SIGNOFF_SDC_TCL=signoff_sdc_tcl())).returncode
    seconds = time.monotonic() - t0
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024.0
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise CantRun(f"the flow failed (make exit {rc}); its log ends:\n" + "\n".join(tail))
    return seconds, peak_mb


def peak_from_logs(logs):
    """The largest 'Peak memory: NKB' of the flow's step logs, MB (None when no log gives one)."""
    peaks = []
    for log in Path(logs).glob("*.log"):
        peaks += [int(k) for k in re.findall(r"Peak memory: (\d+)KB", log.read_text(errors="replace"))]
    return max(peaks) / 1024.0 if peaks else None


def corner_timing(folder, results, corner, libs, sdc):
    """(setup_ns, hold_ns, (code setup_ns, code hold_ns), check_setup counts) of one corner in an openroad session
    of its own."""
    env = dict(os.environ, STABAUD_CORNER=corner, STABAUD_LIBS=" ".join(libs),
               STABAUD_ODB=str(results / "6_final.odb"), STABAUD_SPEF=str(results / "6_final.spef"),
               STABAUD_SDC=str(sdc), SIGNOFF_SDC_TCL=signoff_sdc_tcl())
    log = folder / f"sta_{corner}.log"
    cmd = [openroad_exe(), "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "sta_corner.tcl")]
    run = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CantRun(f"the {corner} timing session failed (exit {run.returncode}); see {log}:\n"
                      + "\n".join((run.stdout + run.stderr).splitlines()[-15:]))
    setup_ns, hold_ns = fr.corner_slacks(run.stdout, corner)
    codes_ns = fr.code_slacks(run.stdout, corner)
    warnings = fr.setup_warnings(fr.session_block(run.stdout, corner))
    if warnings["unclocked"]:
        raise CantRun(f"{corner}: check_setup finds {warnings['unclocked']} unclocked register pins ({log})")
    # the clk_word port is the clock itself and takes no data delay; any other unconstrained endpoint is a
    # constraint missing from the SDC, whose paths the slacks would leave out
    others = [n for n in warnings["unconstrained_names"] if n != "clk_word"]
    if others or len(warnings["unconstrained_names"]) != warnings["unconstrained"]:
        raise CantRun(f"{corner}: check_setup finds {warnings['unconstrained']} unconstrained endpoints "
                      f"({', '.join(warnings['unconstrained_names'][:10])}); only the clk_word port may be ({log})")
    return setup_ns, hold_ns, codes_ns, warnings


def sdc_only(folder):
    """derate_pct of the SDC that the flow's configuration names (SDC_FILE), without running the flow."""
    try:
        names = orfs_vars(folder / "work", ["SDC_FILE"])["SDC_FILE"]
        if len(names) != 1:
            raise CantRun(f"the flow's SDC_FILE names {len(names)} files: {' '.join(names)}")
        path = Path(names[0]) if Path(names[0]).is_absolute() else ROOT / names[0]
        derate = fr.derate_pct(read(path, "the flow's SDC_FILE"))
    except (CantRun, fr.FlowReportError) as err:
        say(f"flow bench: can't run: {err}")
        return 2
    say(f"the flow's SDC: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} (SDC_FILE of flow/config.mk)")
    print(f"derate_pct={derate:.4f}", flush=True)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    ap.add_argument("--reuse", action="store_true", help="read the flow run already in DIR/work")
    ap.add_argument("--sdc-only", action="store_true", help="no flow: derate_pct of the flow's SDC_FILE alone")
    ap.add_argument("--cores", type=int, default=NUM_CORES,
                    help=f"the flow's threads (default: the machine's cores, here {NUM_CORES})")
    args = ap.parse_args(argv)
    if args.cores < 1:
        ap.error(f"--cores {args.cores}: at least 1")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.sdc_only:
        return sdc_only(folder)
    work = folder / "work"
    sub = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / d / sub for d in ("results", "reports", "logs"))

    try:
        if args.reuse:
            if not results.is_dir():
                raise CantRun(f"--reuse: no flow run in {work}")
            seconds, peak_mb = None, None
        else:
            seconds, peak_mb = run_flow(folder, work, args.cores)
        log_peak = peak_from_logs(logs)

        violations = fr.route_violations(read(reports / "5_route_drc.rpt", "detailed route report"),
                                         read(logs / "5_2_route.log", "detailed route log"))

        sdc = ROOT / "flow" / "constraint.sdc"
        used = read(results / "1_2_yosys.sdc", "the flow's copy of its SDC")
        if used != read(sdc, "flow/constraint.sdc"):
            raise CantRun("the flow's SDC (1_2_yosys.sdc) is not flow/constraint.sdc: the run is stale")
        derate = fr.derate_pct(used)

        libs = orfs_vars(work, [name for _, name, _ in CORNERS])
        for corner, name, tag in CORNERS:
            wrong = [lib for lib in libs[name] if tag not in Path(lib).name]
            if wrong:
                raise CantRun(f"the flow's {name} holds Liberty of another corner than {tag.strip('_')}: {wrong[0]}")
        figures = {"route_violations": violations}
        notes = {}
        # the corners' sessions (one thread each) side by side, at most one a core of the flow's
        with ThreadPoolExecutor(max_workers=min(len(CORNERS), args.cores)) as pool:
            sessions = [pool.submit(corner_timing, folder, results, corner, libs[name], sdc)
                        for corner, name, _ in CORNERS]
            timings = [session.result() for session in sessions]
        for (corner, _, _), (setup_ns, hold_ns, codes_ns, warnings) in zip(CORNERS, timings):
            figures[f"setup_slack_{corner}_ns"] = setup_ns
            figures[f"hold_slack_{corner}_ns"] = hold_ns
            figures[f"code_setup_slack_{corner}_ns"], figures[f"code_hold_slack_{corner}_ns"] = codes_ns
            notes[corner] = warnings
        figures["derate_pct"] = derate

        summary = fr.final_summary(read(logs / "6_report.log", "final report log"),
                                   read(reports / "6_finish.rpt", "final report"))
    except (CantRun, fr.FlowReportError) as err:
        say(f"flow bench: can't run: {err}")
        return 2

    say(f"routed: {DESIGN} on {PLATFORM}, run folder {folder}")
    say(f"area {summary['area_um2']:.1f} um^2 of cells, utilisation {summary['util_pct']:.1f} %, "
        f"{summary['cells']} cells ({summary['instances']} instances with {summary['fill_cells']} fill and "
        f"{summary['tap_cells']} tap cells) (6_report.log)")
    for corner, watts in summary["power_w"].items():
        say(f"power at the {corner} corner: {watts * 1e3:.3f} mW (6_finish.rpt, report_power with ck2 at 2 GHz "
            f"and clk_word at 500 MHz, default activity)")
    for corner, w in notes.items():
        if w["unconstrained"] or w["other"]:
            say(f"check_setup at {corner}: " + "; ".join(
                [f"{w['unconstrained']} unconstrained endpoint ({', '.join(w['unconstrained_names'])}: "
                 f"the clk_word port takes no delay, it is the clock)"]
                + [f"{n} {what}" for n, what in w["other"]]))
    if seconds is not None:
        say(f"flow run time {seconds / 60:.1f} min on {args.cores} cores, peak memory {peak_mb:.0f} MB "
            f"(largest process; the step logs' largest {log_peak or 0:.0f} MB)")
    record = dict(summary, figures=figures, run_time_s=seconds, peak_memory_mb=peak_mb,
                  step_log_peak_memory_mb=log_peak, cores=args.cores, folder=str(folder))
    (folder / "flow_summary.json").write_text(json.dumps(record, indent=2) + "\n")

    for name in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "code_setup_slack_slow_ns", "code_hold_slack_slow_ns",
                 "code_setup_slack_fast_ns", "code_hold_slack_fast_ns", "derate_pct"):
        value = figures[name]
        print(f"{name}={value}" if isinstance(value, int) else f"{name}={value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
