#!/usr/bin/env python3
"""The adaptive sampler as the eye monitor: one transistor lane whose adaptive interpolator code steps.

    .venv/bin/python scripts/eye_monitor_scan.py --corner ss [--lane-dir DIR | --codes cs=9,alpha=62,...
                     --params FILE] [--steps -7,-6,-5,0,5,6] [--dwell-ns 8] [--settle-ns 1] [--dir FOLDER]
                     [--netlist CELLS] [--dry-run]

The whole lane deck of the lane bench (python/stabaud/lane_deck.py: transmitter, 20 cm of channel, the slice on
transistors, the corner's header as sign-off writes it, the leaf netlists of build/netlist/) at the trained
codes, except the adaptive interpolator's code: its six code sources are PWL levels that step pia through
pii + STEPS, one step every DWELL ns after the first LEAD_NS (the lane bench's 64 settling bits), each change a
20 ps edge, as the logic would step the code through the register's pins. The adaptive sampler's threshold is
+alpha in volts (dlev = alpha dac_step / dlev_step, rounded, dlev_neg 0): the adaptive latch then decides as
the +alpha latch of the loop-unrolled DFE would at the adaptive instant. Its DAC's 10 pF outputs take far too
long to settle for a threshold step in one run, so only the phase steps.

Measured, from the waveforms (python/stabaud/measure.py, read as the lane bench reads its buses):
  - the data bus d0..d7 and the adaptive bus a0, a1 registered at ck2_p, the data aligned to the bits sent
    (the latency searched over one PRBS7 period; the first 64 bits sent not compared);
  - the ck0 edge of each d0 and d4 (attached to its word as the lane attaches its phases) and the cka edge
    nearest it, whose decision a0 (with d0) or a1 (with d4) registers: the sample's phase offset cka - ck0 in
    ps, measured, not taken from the interpolator's table;
  - for each step, over the samples whose edge lies at least SETTLE ns after the code's change: the bits after
    a 1 (where the +alpha latch is the DFE's choice) and the count whose adaptive decision differs from the data
    decision, the eye monitor's measured point; the same count after a 0 (where +alpha is not the DFE's
    threshold, a diagnostic only); the monitor's own check (its decision against the slicer input at cka plus
    latch_tsample and its threshold, leaving out samples within 2 mV of it); the offsets' mean, least and
    largest (a spread of more than a few ps says the code had not settled).
The transient has no noise: a point is the share of noise-free decisions that the phase offset makes wrong.

It also runs the model at the same codes and parameter file in mode bathtub, as the lane bench does, and again
without noise or jitter (its share of wrong decisions at each phase offset: the like-for-like curve).

Writes into FOLDER (default build/eye_scan/CORNER): eye_scan.csv (a `#` title line, then step, pia, offset_ps,
offset_min_ps, offset_max_ps, after1_bits, after1_disagree, after0_bits, after0_disagree, monitor_checked,
monitor_mismatch), eye_scan_details.txt, model_bathtub.csv and model_noisefree.csv (write_bathtub_csv's
format: the model's bathtub at the same codes with the set's noise and 0.01 UI rms of jitter, and noise-free)
and the deck and its log. Fails, with the reason, when the simulation stops early, a vector, crossing or sample is missing, the
data do not align, the data bus has an error or a marginal reading in the compared words, a step has no
sample after a 1, or the monitor's own check mismatches.
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "scripts"))

from stabaud import blockruns, lane_deck, measure, model_run, ngspice, prbs, project_paths  # noqa: E402
import make_model_params  # noqa: E402

SETTLE_BITS = 64          # as the lane bench: the first bits sent are not compared
LATENCY_RANGE = (8, 134)  # d0's latency searched, in bits (the lane bench's)
MAX_WRONG = 0.25
MARGIN = 0.1              # share of the supply: a bus reading this near mid-supply is marginal
GUARD = 2e-3              # V: the monitor's own check leaves out samples this near its threshold
STEP = 2e-12              # the lane bench's largest time step and solver
TIMEOUT_S = 4 * 3600
# pia - pii: at ss the adaptive clock crosses 7.9 ps before ck0 at the same code (the one scan, 2026-12-19), so
# these put points across the model's left edge (-21 ps) and right edge (+28 to +32 ps) at ss
DEFAULT_STEPS = (-5, -4, -3, 0, 9, 10, 11)
CODE_EDGE = 20e-12


class ScanError(RuntimeError):
    """The scan can't give its points."""


def parse_codes(text):
    codes = {}
    for item in text.split(","):
        if "=" not in item:
            raise ScanError(f"codes: {item!r} is not name=value")
        name, value = item.split("=", 1)
        try:
            codes[name.strip()] = int(value)
        except ValueError:
            raise ScanError(f"codes: {name} = {value!r} is not an integer") from None
    codes.setdefault("piq", (codes.get("pii", 0) + 16) % 64)
    try:
        return lane_deck.check_codes(codes)
    except ValueError as error:
        raise ScanError(str(error)) from None


def from_lane_dir(folder, corner):
    """The trained codes and the parameter file of a lane bench run folder."""
    folder = Path(folder)
    summary = folder / "lane_summary.json"
    params = folder / "blockruns" / f"model_params_{corner}.txt"
    if not summary.is_file():
        raise ScanError(f"{summary} missing: a lane bench run folder at {corner} is needed")
    codes = json.loads(summary.read_text()).get("codes")
    if not isinstance(codes, dict):
        raise ScanError(f"{summary}: no codes")
    try:
        return lane_deck.check_codes(codes), params
    except ValueError as error:
        raise ScanError(f"{summary}: {error}") from None


def pia_codes(pii, steps):
    out = []
    for s in steps:
        if not -32 <= s <= 31:
            raise ScanError(f"step {s}: the adaptive code is kept within -32..+31 codes of pii")
        out.append((pii + s) % 64)
    return out


def pia_sources(codes_by_step, t_change, vdd):
    """PWL code sources for pia's six pins: code codes_by_step[i] from t_change[i] (a 20 ps edge)."""
    lines = [f"* code pia stepped: {' '.join(str(c) for c in codes_by_step)} from "
             f"{' '.join(f'{t * 1e9:.3f}' for t in t_change)} ns, 0 or {vdd:g} V through 1 kohm"]
    for k in range(lane_deck.WIDTHS["pia"]):
        level = [vdd * ((c >> k) & 1) for c in codes_by_step]
        pts = [(0.0, level[0])]
        for i in range(1, len(level)):
            if level[i] != level[i - 1]:
                pts += [(t_change[i], level[i - 1]), (t_change[i] + CODE_EDGE, level[i])]
        body = " ".join(f"{t:.12g} {v:.6g}" for t, v in pts)
        lines.append(f"vcode_pia{k} code_pia{k} 0 PWL({body})")
        lines.append(f"rcode_pia{k} code_pia{k} pia{k} {lane_deck.CODE_R}")
    return "\n".join(lines) + "\n"


def scan_deck(parts, codes, bits, run, codes_by_step, t_change):
    """The lane deck with pia's static code sources replaced by the stepped ones."""
    deck = lane_deck.lane_deck(parts, dict(codes, pia=codes_by_step[0]), bits, run,
                               title="Stabaud eye monitor scan: the lane with the adaptive code stepped")
    out, replaced = [], 0
    for line in deck.splitlines():
        if line.startswith("vcode_pia") or line.startswith("rcode_pia") or line.startswith("* code pia:"):
            replaced += 1
            if replaced == 1:
                out.append(pia_sources(codes_by_step, t_change, run.vdd).rstrip("\n"))
            continue
        out.append(line)
    if replaced != 1 + 2 * lane_deck.WIDTHS["pia"]:
        raise ScanError(f"the lane deck's pia sources: {replaced} lines found, {1 + 2 * lane_deck.WIDTHS['pia']} "
                        "expected")
    return "\n".join(out) + "\n"


def measure_scan(t_wave, wave, sent, codes, vdd, gbps, tsample, alpha_v, thr_v, t_change, settle_s):
    """The points of each step from the waveforms (module docstring): (steps, details)."""
    ui = 1e-9 / gbps
    mid, hyst = vdd / 2, 0.1 * vdd
    t = np.asarray(t_wave, dtype=float)
    needed = ["ck2_p", *lane_deck.BUS, *lane_deck.ABUS, "xdut.slp", "xdut.sln", "xdut.ck0", "xdut.cka"]
    missing = [n for n in needed if f"v({n})" not in wave or len(wave[f"v({n})"]) != t.size]
    if missing:
        raise ScanError(f"vector(s) {', '.join(f'v({n})' for n in missing)} missing or of another length")
    v = lambda node: np.asarray(wave[f"v({node})"], dtype=float)
    word_times = measure.crossings_at_least(t, v("ck2_p"), mid, 8, "ck2_p", hyst)
    word_times = word_times[word_times <= t[-1]]
    bus = measure.register(t, [v(d) for d in lane_deck.BUS], word_times, mid, margin=MARGIN * vdd)
    received = bus.bits
    lead = word_times[0] / ui
    shifts = range(math.ceil(lead - LATENCY_RANGE[1]), math.floor(lead - LATENCY_RANGE[0]) + 1)
    al = measure.align(received, sent, shifts, SETTLE_BITS, MAX_WRONG)
    first, last = al.first, al.first + al.compared
    near = np.abs(bus.values - mid) < MARGIN * vdd
    marginal = int(np.count_nonzero(near[first // 8:math.ceil(last / 8)]))
    if al.errors or marginal:
        raise ScanError(f"the data bus has {al.errors} error(s) and {marginal} marginal reading(s) in the "
                        f"compared words: its decisions can't be the reference")
    abus = measure.register(t, [v(a) for a in lane_deck.ABUS], word_times, mid, margin=MARGIN * vdd)
    x = v("xdut.slp") - v("xdut.sln")

    # data phase 0: each d0 and d4 with its ck0 edge (the lane's attachment: the DFE's decision from the sample)
    e0 = measure.crossings_at_least(t, v("xdut.ck0"), mid, 8, "xdut.ck0", hyst)
    e0 = e0[e0 + tsample <= t[-1]]
    x0 = measure.sample(t, x, e0 + tsample)
    best0 = None
    for back in range(1, 9):
        try:
            got = measure.phase_samples(e0, x0, word_times, 0, back)
            share = measure.decision_agreement(got, received, alpha_v, (first, last))
        except measure.MeasureError:
            continue
        if best0 is None or share > best0[1]:
            best0 = (got, share)
    if best0 is None:
        raise ScanError("no ck0 edge can be attached to the data words")
    ck0_of = dict(zip(best0[0].index.tolist(), best0[0].times.tolist()))

    # the adaptive sampler: a0 is taken with d0 and a1 with d4 (the same demux group, docs/design.md), so each
    # is the decision of the cka edge nearest the ck0 edge of its data bit (within the demux's window, far wider
    # than the +-32 codes the scan allows); the monitor's own check below (its decision against the slicer input
    # at that edge) would show a pairing a cycle off as about half mismatches
    ea = measure.crossings_at_least(t, v("xdut.cka"), mid, 8, "xdut.cka", hyst)
    ea = ea[ea + tsample <= t[-1]]

    steps = []
    for s in range(len(t_change)):
        lo = t_change[s] + settle_s
        hi = t_change[s + 1] if s + 1 < len(t_change) else t[-1]
        steps.append({"lo": lo, "hi": hi, "offsets": [], "n1": 0, "k1": 0, "n0": 0, "k0": 0, "mc": 0, "mm": 0})
    for r in range(max(first, 1), last):
        if r % 4 or r not in ck0_of or r // 8 >= abus.words.shape[0]:
            continue
        t0 = ck0_of[r]
        near_a = int(np.argmin(np.abs(ea - t0)))
        t_a = float(ea[near_a])
        offset = t_a - t0
        if abs(offset) > 2 * ui:
            raise ScanError(f"no cka edge within 2 UI of the ck0 edge at {t0 * 1e9:.4f} ns")
        for st in steps:
            if st["lo"] <= t_a < st["hi"]:
                break
        else:
            continue
        x_a = float(measure.sample(t, x, [t_a + tsample])[0])
        a_bit, d_bit = int(abus.words[r // 8, (r % 8) // 4]), int(received[r])
        st["offsets"].append(offset)
        if int(sent[r + al.shift - 1]) == 1:
            st["n1"] += 1
            st["k1"] += int(a_bit != d_bit)
        else:
            st["n0"] += 1
            st["k0"] += int(a_bit != d_bit)
        if abs(x_a - thr_v) > GUARD:
            st["mc"] += 1
            st["mm"] += int(a_bit != int(x_a > thr_v))
    details = {"errors": al.errors, "bits": al.compared, "shift": al.shift, "first": first,
               "ck0_agreement": best0[1],
               "adaptive_marginal_reads": abus.marginal, "words": int(word_times.size)}
    return steps, details


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--lane-dir", help="a lane bench run folder at the corner: its codes and parameter file")
    ap.add_argument("--codes", help="cs=..,alpha=..,pii=..,pia=..,dlev=..,dlev_neg=.. (instead of --lane-dir)")
    ap.add_argument("--params", help="the model parameter file of the corner (with --codes)")
    ap.add_argument("--steps", default=",".join(str(s) for s in DEFAULT_STEPS),
                    help="pia - pii at each step, codes")
    ap.add_argument("--lead-ns", type=float, default=4.0)
    ap.add_argument("--dwell-ns", type=float, default=8.0)
    ap.add_argument("--settle-ns", type=float, default=1.0)
    ap.add_argument("--dir")
    ap.add_argument("--netlist", help="the leaf netlists to include (default: copied from build/netlist/); give the "
                                      "block runs' cells.spice to run the netlists that made the parameter file")
    ap.add_argument("--dry-run", action="store_true", help="write the deck only")
    args = ap.parse_args(argv)
    try:
        if args.lane_dir:
            codes, params = from_lane_dir(args.lane_dir, args.corner)
        elif args.codes and args.params:
            codes, params = parse_codes(args.codes), Path(args.params)
        else:
            raise ScanError("give --lane-dir, or --codes with --params")
        if not Path(params).is_file():
            raise ScanError(f"parameter file {params} missing")
        table = blockruns.read_params(params)
        scalar = lambda key: float(np.asarray(table[key], dtype=float).reshape(-1)[0])
        tsample, dac_step, dlev_step = scalar("latch_tsample"), scalar("dac_step"), scalar("dlev_step")
        steps = [int(s) for s in args.steps.split(",")]
        codes_by_step = pia_codes(codes["pii"], steps)
        dlev = int(round(codes["alpha"] * dac_step / dlev_step))
        if not 0 <= dlev <= 127:
            raise ScanError(f"the adaptive threshold for +alpha needs dlev {dlev}, outside the DAC")
        scan_codes = dict(codes, dlev=dlev, dlev_neg=0)
        entry = make_model_params.corner_entry(args.corner)
        vdd, gbps = float(entry["vdd"]), float(entry["params"]["gbps"])
        folder = Path(args.dir or ROOT / "build" / "eye_scan" / args.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = make_model_params.write_header(folder, entry)
        if args.netlist:
            netlist = Path(args.netlist).resolve()
            if not netlist.is_file():
                raise ScanError(f"netlist {netlist} missing")
        else:
            netlist, _ = make_model_params.write_netlist(folder)
        parts = lane_deck.Parts(header, netlist, ROOT / "circuits" / "ctle.spice", ROOT / "circuits" / "rx_slice.spice",
                                ROOT / "benches" / "channel.spice")
        ui = 1e-9 / gbps
        t_change = [0.0] + [args.lead_ns * 1e-9 + k * args.dwell_ns * 1e-9 for k in range(1, len(steps))]
        stop = args.lead_ns * 1e-9 + len(steps) * args.dwell_ns * 1e-9
        n = 8 * math.ceil(stop / ui / 8)
        sent = np.asarray(prbs.prbs7(n + 16), dtype=np.int8)
        run = lane_deck.Run(gbps=gbps, vdd=vdd, stop=stop, step=STEP, wrdata="eye_scan.txt", klu=True)
        deck = scan_deck(parts, scan_codes, sent, run, codes_by_step, t_change)
        (folder / "eye_scan.cir").write_text(deck)
        title = (f"eye monitor scan at {args.corner}: transistor lane (schematic netlists), codes "
                 f"{json.dumps(codes)}, adaptive threshold dlev {dlev} (+alpha), pia - pii {steps}")
        print(title)
        if args.dry_run:
            print(f"deck written: {folder / 'eye_scan.cir'} ({stop * 1e9:.1f} ns)")
            return 0
        # the model at the same codes (seconds): its bathtub as the lane bench reckons it (the set's noise,
        # 0.01 UI rms of random jitter), and noise-free without jitter, the like-for-like curve for the points
        binary = model_run.build(folder / "model_build")
        held = {k: codes[k] for k in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
        noisy = model_run.run_model(params, folder / "model_bathtub", "bathtub", binary=binary, rj_ui=0.01, codes=held)
        model_run.write_bathtub_csv(folder / "model_bathtub.csv", noisy,
                                    f"model at {args.corner} on {project_paths.shown(params)}, the trained codes", ui)
        free = model_run.run_model(params, folder / "model_noisefree", "bathtub", binary=binary, noise=False,
                                   rj_ui=0.0, codes=held)
        model_run.write_bathtub_csv(folder / "model_noisefree.csv", free,
                                    f"model at {args.corner} on {project_paths.shown(params)}, noise-free decisions, "
                                    "no jitter", ui)
        start = time.time()
        try:
            ngspice.run(deck, folder, "eye_scan", timeout_s=TIMEOUT_S)
        except ngspice.NgspiceError as error:
            raise ScanError(f"ngspice: {error}") from None
        spent = time.time() - start
        names = ["time", *lane_deck.lane_vectors()]
        wave = ngspice.read_wrdata(folder / "eye_scan.txt", names)
        t = np.asarray(wave["time"], dtype=float)
        if t[-1] < stop * (1 - 1e-6):
            raise ScanError(f"the run stopped at {t[-1]:.4g} s of {stop:.4g} s: see {folder / 'eye_scan.log'}")
        points, details = measure_scan(t, wave, sent, codes, vdd, gbps, tsample, codes["alpha"] * dac_step,
                                       dlev * dlev_step, t_change, args.settle_ns * 1e-9)
    except (ScanError, measure.MeasureError, blockruns.BlockRunError, model_run.ModelRunError,
            ngspice.NgspiceError, OSError, ValueError, SystemExit) as error:
        print(f"eye_monitor_scan: failed: {error}", file=sys.stderr)
        return 1
    rows = ["step,pia,offset_ps,offset_min_ps,offset_max_ps,after1_bits,after1_disagree,after0_bits,"
            "after0_disagree,monitor_checked,monitor_mismatch"]
    problems = []
    for k, (s, st) in enumerate(zip(steps, points)):
        off = np.array(st["offsets"]) * 1e12
        if st["n1"] == 0:
            problems.append(f"step {s}: no sample after a 1")
            continue
        if st["mm"]:
            problems.append(f"step {s}: the monitor's decision differs from its own slicer sample {st['mm']} times")
        rows.append(f"{s},{codes_by_step[k]},{off.mean():.3f},{off.min():.3f},{off.max():.3f},{st['n1']},{st['k1']},"
                    f"{st['n0']},{st['k0']},{st['mc']},{st['mm']}")
    text = f"# {title}; run in {project_paths.shown(folder)}, {spent:.0f} s of wall time\n" + "\n".join(rows) + "\n"
    (folder / "eye_scan.csv").write_text(text)
    lines = [title, f"wall {spent:.0f} s, {stop * 1e9:.1f} ns", *(f"{k}: {v}" for k, v in details.items()),
             *(f"step {s}: {st}" for s, st in zip(steps, points)), *problems]
    (folder / "eye_scan_details.txt").write_text("\n".join(str(line) for line in lines) + "\n")
    print(text, end="")
    if problems:
        print("eye_monitor_scan: failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
