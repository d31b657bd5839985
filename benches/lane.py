#!/usr/bin/env python3
"""The lane bench: the whole receiver slice on transistors, PRBS7 through the channel, at one corner.

Run by sign-off from the project's root, once per corner, as a command bench:

    .venv/bin/python benches/lane.py

It reads SIGNOFF_HEADER (models, temperature and the corner's .param lines), SIGNOFF_NETLIST (the leaf
netlists), SIGNOFF_DIR (where it works), SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD,
SIGNOFF_GBPS and SIGNOFF_WSCALE. In SIGNOFF_DIR it

  1. makes the model's parameter file from block runs on transistors at this corner and wire scale
     (python/stabaud/blockruns.py, corner_set; 20 cm of channel), the front end fitted at the Cs codes FIRST_CS
     (with 0, 15 and the modulation's 8) and interpolated at the others, and beside them, in a thread, builds the
     real-number model around the real logic (python/stabaud/model_run.py; a failed build fails the bench);
  2. trains the model from reset; where its trace reaches a Cs code whose front end was interpolated, fits those
     codes and trains again, until every Cs in the trace was fitted (then the training is the one that a set with
     every code fitted gives: nothing it computes reads another code's front end); it must end in done; the codes
     it found (Cs, alpha, pii and piq = pii + 16, pia, dLev and its sign) are the lane's codes, and the model's eye
     at them (mode codes) is the comparison's;
  3. writes and runs the corner's whole transistor deck at those codes (python/stabaud/lane_deck.py builds it)
     and measures (python/stabaud/measure.py):

  errors, bits   the bus d0..d7 registered at each rising mid-supply crossing of ck2_p (d0 the earliest bit),
                 joined into a stream, aligned to the bits sent (the latency searched over one PRBS7 period),
                 and compared over the bits sent after the first SETTLE_BITS;
  eye_mv         the DFE-conditioned inner eye at the slicer input at the latches' sampling instant: v(xdut.slp)
                 - v(xdut.sln) at each rising mid-supply crossing of each latch clock plus the latch's effective
                 sampling delay from the block runs (latch_tsample: searched with the latches' thresholds at
                 +-alpha, as the DFE's latches run, at the block runs' representative alpha code
                 blockruns.LATCH_ALPHA_CODE; the same instant as the model's), phase k sampling bit 4m + k,
                 each sample attached to its bit by the alignment; for each previous bit c, min(x | 1, c) -
                 max(x | 0, c), and the smaller of the two, in mV;
  eye_model_mv, eye_error_pct
                 the model's eye at the same codes and instant, and 100 |model - transistors| / transistors;
  alpha_margin_mv
                 the smallest distance of a sample from the threshold that the DFE selects for it (+alpha after
                 a 1, -alpha after a 0), on its own side; beside it the four classes' margins;
  eye_scan_m10_mv .. eye_scan_p10_mv
                 the same eye with the instant moved by -10, -5, 0, +5, +10 ps;
  hl_disagree_phase0..3
                 the share of phase k's compared bits whose h and l latches decided apart (d != e on the bus);
  e_bus_agreement_pct
                 the share of the compared bits whose e-bus decision (the latch that the DFE did not select)
                 matches the slicer input's point sample at the same instant as eye_mv against that latch's
                 threshold (-alpha after a received 1, +alpha after a 0), in %: a diagnostic of where the
                 latches decide (no row; a latch integrates over its window, so 100 is not expected on steep
                 edges); the details give the count and the share with the instant moved by -25 to +10 ps;
  energy_pj      the slice's supply energy over the compared words divided by their bits;
  bus_marginal_reads
                 bus readings within 10 % of the supply of mid-supply in the words that hold compared bits,
                 where a flip-flop would decide at random: any such reading fails the bench;
  code_cs .. code_pia, model_train_us
                 the codes that the logic found on the model, and its training time (the model bench's row
                 judges train_us);
  adaptive_mismatches, adaptive_bits
                 the adaptive sampler's a0 and a1 against the slicer input at its own clock's crossings (cka,
                 plus latch_tsample) compared with its threshold at the latch input (the block runs' table at
                 dlev x dlev_step, negative where dlev_neg, as the model takes it),
                 over the compared words, leaving out samples within 2 mV of the threshold.
  budget_pj, budget_vs_lane_pct
                 at tt, 16 Gb/s and wscale 1 only: the power budget block by block (python/stabaud/budget.py, block runs
                 at the lane's activity on the lane's codes, each block on its own supply source), pJ a bit,
                 and its difference from energy_pj in % of it; the table in budget/budget_table.md.
  hopen_1e6_ps, hopen_1e12_ps, vopen_1e6_mv, vopen_1e12_mv
                 the model's bathtub at the trained codes (diagnostics, no row names them): the widest phase
                 range and the smaller threshold range with BER <= 1e-6 and 1e-12, reckoned with the set's input
                 noise and 0.01 UI rms of random jitter (docs/model.md, section Bathtub); the curves in
                 bathtub.csv (scripts/plot_bathtub.py), the edges in bathtub_openings.txt.

It prints only `name = number` lines of figures on stdout; the details go to lane_details.txt in SIGNOFF_DIR,
with lane_summary.json for scripts/plot_eye.py. It exits non-zero, with the reason on stderr, when a block
run or the model fails or its training does not end in done, the simulation fails or stops early, a file, vector or crossing is missing, the alignment is refused, or a bus
reading of the compared words lies near mid-supply.
"""

import concurrent.futures
import json
import math
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "python"))

from stabaud import blockruns, budget, front_end_fit, lane_deck, measure, model_run, ngspice, prbs  # noqa: E402
from stabaud import project_paths, signoff_env  # noqa: E402

LEN_CM = 20.0            # the specification's board, for the block runs, the model and the transistor deck
# The Cs codes whose front end the block runs fit first (with 0 and 15, which bound the interpolation, and the clock
# load modulation's 8): the training starts at 15 (its reset value) and 8, and reached 4 at every corner and
# wire scale of the clean-clone CI run of 7a84a5c (2026-12-23), whose trainings visited 1 to 4 at tt, 2 to 4 at ss
# and at ss with the wires doubled, 4 to 7 at ff and 3 to 7 at tt, 20 Gb/s, besides 8 and 15.
FIRST_CS = (4,)
SCAN_PS = (-10, -5, 0, 5, 10)   # the eye scan around the trained instant
ADAPTIVE_GUARD = 2e-3    # V: adaptive samples this close to the threshold are not compared

# Settling: the first 64 bits sent are not compared. The transient starts from the operating point with every
# bias and code settled (the codes are DC), so what settles is the clock path (interpolators, buffers, the
# divider that has no reset, the demux pipeline: a few 250 ps cycles) and the channel and CTLE's memory of the
# quiet line before the first bit (a few UI). 64 bits are 16 clock cycles at 16 Gb/s, several times both.
SETTLE_BITS = 64
MIN_BITS = 254           # the specification's count after settling
# Bits simulated beyond SETTLE_BITS + MIN_BITS to cover the latency (channel + slice) and the last word that the
# bus registers: 8 * ceil((64 + 254 + 48) / 8) = 368 bits. The compared bits are those registered after the first
# SETTLE_BITS sent, so the latency and the unfinished last word come off the end: the lane waveforms of the
# clean-clone CI run of 8a29479 (2026-12-20; 392 bits, 2 ps, KLU) cut at 368 bits compared 264 to 273 bits at tt,
# ss, ff, ss wscale 2 and tt 20 Gb/s, with no errors and the eye and energy within 0.03 % of the whole run's; lane
# runs at 368 bits (`signoff sim` of the lane at ss, ff and ss wscale 2 on 3260cca, 2026-12-20) compared 273, 272
# and 270 (docs/failures.md, section on the lane's length). 72 bits (392 in all) was the margin before.
LATENCY_MARGIN = 48
LATENCY_RANGE = (8, 134) # d0's latency searched, in bits: one PRBS7 period, so the alignment is unique
# The largest time step and the solver: 2 ps with KLU gave the same errors and bits as 1 ps with ngspice's
# default solver at tt, ss and ff, the eye within 1.3 mV, energy within 0.05 % and every latch clock crossing
# within 0.27 ps, in about half the time (scripts/compare_lane_step.py, make lane-step-check; Design failures,
# section The lane bench's time step and solver). Where KLU stops (it has stopped on a singular matrix in this lane
# before), the run is made again at 1 ps with the default solver. 3 ps with KLU against 2 ps (2026-12-20) was not
# the same at ff: the eye scan at -10 ps moved by 2.22 mV, over the check's 2 mV. 2.5 ps with KLU is taken after
# `scripts/compare_lane_step.py FOLDER --reference --step 2.5e-12` (2026-12-21) on each of the five lane run folders
# of the clean-clone CI run of 0c18ca1 (tt, tt 20 Gb/s, ss, ss with the wires doubled, ff; that run's own 2 ps KLU
# lanes the references, the same decks but the step, at their codes, 368 bits and sampling instant; schematic
# netlists): errors and bits the same at each, every eye and margin figure within 1.45 mV (ff, the eye scan at
# -5 ps), the eye +0.13 to +0.95 mV, energy within 0.02 %, crossings within 0.14 ps, the adaptive sampler's figures
# the same, and 16 % fewer time points (11,415 against 13,621 at 16 Gb/s) for about 6 % less CPU (630 s against
# 667 s of ngspice at tt, both run one after the other; Design failures, section The lane's largest step at 2.5 ps).
# The power budget runs with the lane at tt, 16 Gb/s and the wire loads as drawn only (the specification's energy
# row is at tt).
BUDGET_CORNER = "tt"
BUDGET_GBPS = 16.0
# The budget's ngspice processes at once, beside the transistor lane's one: an eighth of the machine's cores, at
# least one (signoff_env.share): 1 on 8 cores, two at once in this bench, which sign-off runs in one of its slots.
BUDGET_SHARE = 1 / 8
STEP = 2.5e-12
KLU = True
MAX_WRONG = 0.25         # see measure.align: one half would let an inverted PRBS7 through
MARGIN = 0.1             # a bus reading within this share of the supply of mid-supply is marginal
# Each transistor lane run's limit, a count: ngspice stops it after this many time points a ns of the run (`stop
# after`), and the run fails on the short waveform (a KLU run is then made again at 1 ps with the default solver,
# under the same count). The 2 ps KLU run took 14,509 points for 24.5 ns (592 a ns: 10,583 at the step's cap, 3,926
# after the source breakpoints), the 2.5 ps KLU run 11,415 for 23 ns (496 a ns; 9,575 for 18.4 ns at 20 Gb/s); a
# 1 ps run takes at least 1,000 a ns at the cap, plus the breakpoints and the steps cut at the latches' decisions.
# 2,000 a ns leaves both room and keeps a struggling run to about four times a normal one's points.
MAX_POINTS_PER_NS = 2000
# s, a guard against a hung ngspice only (a run past it fails): the run's length is its bits and its work the count
# above. 14,400 s is the bench's own limit in signoff/stabaud.toml (240 minutes, which under sign-off comes first),
# over three times the transistor lane's 4,231 s of wall at tt in the clean-clone CI run of 7a84a5c (every bench at
# once, 2026-12-23) and over fifteen times its 15.7 minutes at tt with nothing beside it (2026-12-20).
TIMEOUT_S = 14400


class LaneError(RuntimeError):
    """The lane can't give its figures."""


def environment():
    return signoff_env.read(["HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "TEMP", "VDD", "GBPS", "WSCALE"],
                            numbers=("TEMP", "VDD", "GBPS", "WSCALE"), files=("HEADER", "NETLIST"),
                            folders=("DIR",), error=LaneError)


def read_codes(path):
    """Codes from a TOML file (a run outside sign-off: `--codes FILE`); sign-off's runs take the model's."""
    if not Path(path).is_file():
        raise LaneError(f"codes: {path} is missing")
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise LaneError(f"{path}: not TOML: {error}") from None
    try:
        return lane_deck.check_codes(table)
    except ValueError as error:
        raise LaneError(f"{path}: {error}") from None


def project_parts(header, netlist):
    parts = lane_deck.Parts(Path(header), Path(netlist), ROOT / "circuits" / "ctle.spice",
                            ROOT / "circuits" / "rx_slice.spice", ROOT / "benches" / "channel.spice")
    for path in (parts.ctle, parts.rx_slice, parts.channel):
        if not path.is_file():
            raise LaneError(f"{path.relative_to(ROOT)} is missing")
    return parts


def plan(gbps):
    """Bits to send and the run's length."""
    n = 8 * math.ceil((SETTLE_BITS + MIN_BITS + LATENCY_MARGIN) / 8)
    ui = 1e-9 / gbps
    return n, n * ui


def max_points(stop):
    """A lane run's limit of time points: MAX_POINTS_PER_NS a ns of its length `stop` (s)."""
    return int(math.ceil(round(MAX_POINTS_PER_NS * stop * 1e9, 6)))   # rounded first: 24.5 ns gives 49,000


def simulate(parts, codes, vdd, gbps, folder, name="lane", step=None, klu=None, bits=None):
    """Write and run the lane deck; return the sent bits, the waveforms and the run's length and wall time.
    step, klu: the largest time step and the solver (default STEP and KLU); bits: the bits to send (default
    plan's, as the bench; scripts/compare_lane_step.py gives a reference run's)."""
    n, stop = plan(gbps)
    if bits is not None:
        n, stop = int(bits), int(bits) * 1e-9 / gbps
    sent = np.asarray(prbs.prbs7(n + 16), dtype=np.int8)   # a word beyond the end of the run
    run = lane_deck.Run(gbps=gbps, vdd=vdd, stop=stop, step=STEP if step is None else step,
                        wrdata=f"{name}.txt", klu=KLU if klu is None else klu, max_points=max_points(stop))
    deck = lane_deck.lane_deck(parts, codes, sent, run)
    wave_path = Path(folder) / run.wrdata
    if wave_path.exists():
        wave_path.unlink()
    start = time.process_time(), time.time()
    try:
        ngspice.run(deck, folder, name, timeout_s=TIMEOUT_S)
    except Exception as error:   # the runner's own error type: whatever it raises is a failed simulation
        raise LaneError(f"ngspice: {error}") from None
    spent = time.time() - start[1]
    if not wave_path.is_file():
        raise LaneError(f"the run wrote no {wave_path.name}: see {Path(folder) / (name + '.log')}")
    names = ["time", *lane_deck.lane_vectors()]
    try:
        wave = ngspice.read_wrdata(wave_path, names)
    except Exception as error:
        raise LaneError(f"{wave_path.name}: {error}") from None
    for key in names:
        if key not in wave or len(wave[key]) == 0:
            raise LaneError(f"{wave_path.name}: vector {key} is missing")
    t = np.asarray(wave["time"], dtype=float)
    if t[-1] < stop * (1 - 1e-6):
        raise LaneError(f"the run stopped at {t[-1]:.4g} s of {stop:.4g} s after {t.size} time points (at most "
                        f"{run.max_points}): see {Path(folder) / (name + '.log')}")
    return sent, wave, stop, spent


def measure_lane(sent, wave, codes, vdd, gbps, tsample=0.0, dlev_step=2e-3, dac_step=2e-3, threshold=None):
    """Every figure of the lane from its waveforms. tsample: the latches' effective sampling delay after their
    clock's crossing (s, from the block runs); dac_step, dlev_step: volts a code of the alpha and adaptive DACs;
    threshold: the latch's threshold at its input for a DAC output (V -> V, the block runs' table as the model
    takes it: front_end_fit.latch_threshold; None: the DAC's output itself). Returns (figures, details for the
    log)."""
    threshold = threshold or (lambda v: v)
    ui = 1e-9 / gbps
    mid, hysteresis = vdd / 2, 0.1 * vdd
    t = np.asarray(wave["time"], dtype=float)
    v = lambda node: np.asarray(wave[f"v({node})"], dtype=float)

    # ---- the bus, registered at ck2_p
    words_needed = (SETTLE_BITS + MIN_BITS) // 8
    word_times = measure.crossings_at_least(t, v("ck2_p"), mid, words_needed, "ck2_p", hysteresis)
    bus = measure.register(t, [v(d) for d in lane_deck.BUS], word_times, mid, margin=MARGIN * vdd)
    received = bus.bits

    # ---- alignment: received[r] against sent[r + shift]; d0 of word j was launched (word_times[j]/ui - 8j
    # - shift) bits before it was registered, searched over one PRBS7 period
    lead = word_times[0] / ui
    shifts = range(math.ceil(lead - LATENCY_RANGE[1]), math.floor(lead - LATENCY_RANGE[0]) + 1)
    al = measure.align(received, sent, shifts, SETTLE_BITS, MAX_WRONG)
    word_index = np.arange(word_times.size)
    latency = float(np.mean(word_times / ui - 8 * word_index - al.shift))
    first, last = al.first, al.first + al.compared

    # ---- a reading near mid-supply in a word that holds compared bits makes its errors a matter of chance
    near = np.abs(bus.values - mid) < MARGIN * vdd
    compared_words = slice(first // 8, math.ceil(last / 8))
    marginal = int(np.count_nonzero(near[compared_words]))
    if marginal:
        j, i = np.argwhere(near[compared_words])[0]
        j += compared_words.start
        raise LaneError(f"{marginal} bus reading(s) of the compared words lie within {MARGIN * vdd * 1e3:.0f} mV "
                        f"of mid-supply, the first d{i} of word {j} at {word_times[j] * 1e9:.4f} ns "
                        f"({bus.values[j, i]:.4f} V): the errors counted there would be chance")

    # ---- slicer input at each latch clock's rising crossing, attached to the received bits
    x = v("xdut.slp") - v("xdut.sln")
    alpha = float(threshold(dac_step * codes["alpha"]))
    phase_sets, agreement_table = [], []
    for k, ck in enumerate(lane_deck.LATCH_CLOCKS):
        edges = measure.crossings_at_least(t, v(f"xdut.{ck}"), mid, words_needed * 2, f"xdut.{ck}", hysteresis)
        edges = edges[edges + tsample + max(SCAN_PS) * 1e-12 <= t[-1]]
        values = measure.sample(t, x, edges + tsample)
        best = None
        for back in range(1, 9):
            try:
                got = measure.phase_samples(edges, values, word_times, k, back)
                share = measure.decision_agreement(got, received, alpha, (first, last))
            except measure.MeasureError:
                continue
            agreement_table.append((k, back, share))
            if best is None or share > best[0]:
                best = (share, back, got)
        if best is None:
            raise LaneError(f"no latch edge of {ck} can be attached to the registered words")
        phase_sets.append(best)

    # where the latches decide: agreement of the DFE decisions with the slicer input taken a little after
    # each clock crossing (the log's diagnostic; the eye is taken at the crossing plus tsample)
    delay_scan = []
    for delay_ps in np.arange(-10.0, 40.1, 2.5):
        shares = []
        for k, (share, back, got) in enumerate(phase_sets):
            later = measure.sample(t, x, np.clip(got.times + delay_ps * 1e-12, t[0], t[-1]))
            moved = measure.PhaseSamples(got.index, got.times, later)
            shares.append(measure.decision_agreement(moved, received, alpha, (first, last)))
        delay_scan.append((float(delay_ps), round(float(np.mean(shares)), 4)))

    xs, bits, prevs, per_phase, window = [], [], [], [], []
    for k, (share, back, got) in enumerate(phase_sets):
        keep = (got.index >= max(first, 1)) & (got.index < last)
        r = got.index[keep]
        s = r + al.shift
        if r.size == 0:
            raise LaneError(f"no sample of phase {k} lies in the compared window")
        xs.append(got.values[keep])
        window += [got.times[keep].min(), got.times[keep].max()]
        bits.append(sent[s])
        prevs.append(sent[s - 1])
        per_phase.append(measure.conditioned_eye(xs[-1], bits[-1], prevs[-1]))
    eye = measure.conditioned_eye(np.concatenate(xs), np.concatenate(bits), np.concatenate(prevs))
    margins = measure.alpha_margins(np.concatenate(xs), np.concatenate(bits), np.concatenate(prevs), alpha)

    # ---- the eye scan: the same samples with the instant moved by SCAN_PS
    scan = {}
    for offset in SCAN_PS:
        moved_x = []
        for k, (share, back, got) in enumerate(phase_sets):
            keep = (got.index >= max(first, 1)) & (got.index < last)
            moved_x.append(measure.sample(t, x, got.times[keep] + tsample + offset * 1e-12))
        name = f"eye_scan_{'m' if offset < 0 else 'p'}{abs(offset):02d}_mv"
        scan[name] = 1e3 * measure.conditioned_eye(np.concatenate(moved_x), np.concatenate(bits),
                                                   np.concatenate(prevs)).height

    # ---- the e bus: where bit r's two latches decided apart, e differs from d (docs/design.md)
    ebus = measure.register(t, [v(e) for e in lane_deck.EBUS], word_times, mid)
    disagree = {}
    for k in range(4):
        r = np.arange(first, last)
        r = r[r % 4 == k]
        disagree[f"hl_disagree_phase{k}"] = float(np.mean(ebus.bits[r] != received[r]))

    # the e bus against the point samples at the instant used (crossing + tsample), each against the threshold
    # that the DFE did not select (-alpha after a received 1, +alpha after a 0): a diagnostic of where the
    # unselected latches decide; the same with the instant moved, in the details
    def e_agreement(moved_ps):
        agree = compared = 0
        for k, (share, back, got) in enumerate(phase_sets):
            values = got.values if moved_ps == 0 else \
                measure.sample(t, x, np.clip(got.times + tsample + moved_ps * 1e-12, t[0], t[-1]))
            a, c = measure.ebus_agreement(measure.PhaseSamples(got.index, got.times, values), ebus.bits,
                                          received, alpha, (first, last))
            agree, compared = agree + a, compared + c
        return agree, compared
    e_agree, e_compared = e_agreement(0)
    e_scan = [(float(d), round(100 * e_agreement(d)[0] / e_compared, 2)) for d in np.arange(-25.0, 10.1, 2.5)]

    # ---- energy over the compared words
    j0, j1 = math.ceil(first / 8), min(math.floor(last / 8), word_times.size - 1)
    if j1 <= j0:
        raise LaneError("the compared window holds no whole word")
    energy_bits = 8 * (j1 - j0)
    supply = v(lane_deck.SUPPLY_NODE)
    current = np.asarray(wave[f"i({lane_deck.SUPPLY_SOURCE})"], dtype=float)
    energy = measure.energy_per_bit(t, supply, current, word_times[j0], word_times[j1], energy_bits)

    # ---- the adaptive sampler: a0 is taken with d0 and a1 with d4 (docs/design.md); at pia = pii and
    # threshold code 0 it decides the sign of the slicer input, so its bits follow the data where the DFE's
    # threshold is zero (alpha code 0); each word of the compared window is read
    adaptive = measure.register(t, [v(a) for a in lane_deck.ABUS], word_times[j0:j1], mid)
    a_threshold = float(threshold((-1 if codes["dlev_neg"] else 1) * dlev_step * codes["dlev"]))
    a_edges = measure.crossings_at_least(t, v("xdut.cka"), mid, words_needed * 2, "xdut.cka", hysteresis)
    a_edges = a_edges[a_edges + tsample <= t[-1]]
    a_values = measure.sample(t, x, a_edges + tsample)
    adaptive_mismatches, adaptive_bits = measure.adaptive_agreement(
        a_edges, a_values, word_times[j0:j1], adaptive.words, a_threshold, ADAPTIVE_GUARD)

    figures = {
        "errors": al.errors,
        "bits": al.compared,
        "eye_mv": 1e3 * eye.height,
        "energy_pj": 1e12 * energy,
        "latency_bits": latency,
        **{f"eye_phase{k}_mv": 1e3 * e.height for k, e in enumerate(per_phase)},
        "power_mw": 1e3 * energy / ui,
        "alpha_margin_mv": 1e3 * margins["min"],
        **{f"alpha_margin_{key}_mv": 1e3 * value for key, value in margins.items() if key != "min"},
        **scan,
        **disagree,
        "e_bus_agreement_pct": 100 * e_agree / e_compared,
        "adaptive_mismatches": adaptive_mismatches,
        "adaptive_bits": adaptive_bits,
    }
    details = {
        "words": int(word_times.size),
        "bus_marginal_reads": marginal,
        "bus_marginal_reads_all_words": bus.marginal,
        "shift": al.shift,
        "first_received_compared": first,
        "runner_up_errors": al.runner_up,
        "eye_after_0_mv": 1e3 * eye.after_0,
        "eye_after_1_mv": 1e3 * eye.after_1,
        "eye_counts_prev_bit": eye.counts,
        "phase_back_edges": [back for _, back, _ in phase_sets],
        "phase_agreement": [round(share, 4) for share, _, _ in phase_sets],
        "agreement_table": agreement_table,
        "energy_window_s": (float(word_times[j0]), float(word_times[j1])),
        "energy_bits": energy_bits,
        "compared_samples_s": (float(min(window)), float(max(window))),
        "decision_agreement_vs_delay_ps": delay_scan,
        "sampling_instant_ps_after_clock": 1e12 * tsample,
        "e_bus_agreement": (f"{e_agree} of {e_compared} e-bus decisions match the slicer input at crossing + "
                            f"{1e12 * tsample:.3f} ps against the unselected threshold"),
        "e_bus_agreement_pct_vs_instant_moved_ps": e_scan,
        "sample_times_s": {ck: [float(u) for u in got.times] for ck, (_, _, got) in
                           zip(lane_deck.LATCH_CLOCKS, phase_sets)},
    }
    return figures, details


def write_details(folder, env, codes, figures, details, stop, spent, name="lane"):
    lines = [f"lane at {env['corner']}: vdd {env['vdd']} V, {env['gbps']} Gb/s, wscale {env['wscale']}",
             f"header {env['header']}", f"netlist {env['netlist']}",
             f"codes {json.dumps(codes)}", f"simulated {stop * 1e9:.3f} ns in {spent:.0f} s of wall time", ""]
    lines += [f"{key}: {value}" for key, value in figures.items()]
    lines += [f"{key}: {value}" for key, value in details.items() if key != "sample_times_s"]
    (Path(folder) / f"{name}_details.txt").write_text("\n".join(lines) + "\n")
    summary = {"corner": env["corner"], "vdd": env["vdd"], "gbps": env["gbps"], "wscale": env["wscale"],
               "netlist": str(env["netlist"]), "codes": codes, "figures": figures, "wrdata": f"{name}.txt",
               "settle_bits": SETTLE_BITS, "sample_times_s": details["sample_times_s"],
               "compared_samples_s": details["compared_samples_s"],
               "compared": figures["bits"], "wall_s": spent}
    (Path(folder) / f"{name}_summary.json").write_text(json.dumps(summary, indent=1) + "\n")


def transistor_lane(env, codes, parts=None, name="lane", **timing):
    """Run the transistor lane in env['dir'] and return its figures (timing: measure_lane's tsample and steps)."""
    parts = parts or project_parts(env["header"], env["netlist"])
    setting = f"largest step {STEP * 1e12:g} ps, {'KLU' if KLU else 'the default'} solver"

    def first():
        return simulate(parts, codes, env["vdd"], env["gbps"], env["dir"], name)

    def again(error):
        nonlocal setting
        setting = f"largest step 1 ps, the default solver (the KLU run failed: {error})"
        return simulate(parts, codes, env["vdd"], env["gbps"], env["dir"], name, step=1e-12, klu=False)

    # KLU has stopped on a singular matrix in this lane before (docs/failures.md): the run is made again with
    # the default solver at 1 ps, and the details say so
    if KLU:
        (sent, wave, stop, spent), _ = ngspice.klu_then_default(first, again, env["dir"], name, LaneError)
    else:
        sent, wave, stop, spent = first()
    figures, details = measure_lane(sent, wave, codes, env["vdd"], env["gbps"], **timing)
    details["simulator_setting"] = setting
    write_details(env["dir"], env, codes, figures, details, stop, spent, name)
    return figures


def fitted_training(corner, folder, binary):
    """The training from reset on the corner's set (a blockruns.CornerSet), its front end fitted at every Cs code
    that the training's trace shows: trained on the set, each code of the trace that was interpolated fitted
    (corner.add) and the training run again, until none is; then the eye at its codes (model_run.train_and_eye:
    it must end in done). Returns (train, eye, the rounds' visited codes)."""
    rounds = []
    for _ in range(blockruns.N_CS):
        train = model_run.run_model(corner.path, folder / "model" / "train", "train", binary=binary, len_cm=LEN_CM)
        visited = model_run.trace_cs(train["trace"])
        rounds.append(visited)
        missing = sorted(set(visited) - set(corner.simulated))
        if not missing:
            train, eye = model_run.train_and_eye(corner.path, folder / "model", binary=binary, len_cm=LEN_CM)
            if model_run.trace_cs(train["trace"]) != visited:
                raise LaneError(f"the training visited Cs {model_run.trace_cs(train['trace'])} on the set where it "
                                f"visited {visited} before")
            return train, eye, rounds
        corner.add(missing)
    raise LaneError(f"the training reached interpolated Cs codes in {blockruns.N_CS} rounds: {rounds}")


def model_codes(env):
    """Block runs at this corner, then the model's training: (codes for the lane, model figures, timing)."""
    folder = env["dir"]
    benv = blockruns.check_env({key: env[key] for key in
                                ("header", "netlist", "dir", "corner", "process", "temp", "vdd", "gbps", "wscale")})
    # the model's build needs no block figure: it runs in a thread beside the block runs, and its result (or its
    # error: a failed build fails the bench) is taken once they have ended; leaving the pool waits for the build,
    # also when the block runs have failed
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        build = pool.submit(model_run.build, folder / "model_build")
        corner = blockruns.corner_set(benv, folder / "blockruns", FIRST_CS, len_cm=LEN_CM, linearity=False)
        binary = build.result()
    train, eye, rounds = fitted_training(corner, folder, binary)
    params = corner.path
    table = blockruns.read_params(params)
    codes = {name: int(train[name]) for name in ("cs", "alpha", "dlev", "dlev_neg", "pii", "pia")}
    codes["piq"] = (codes["pii"] + 16) % 64
    codes = lane_deck.check_codes(codes)
    scalar = lambda key: float(np.asarray(table[key], dtype=float).reshape(-1)[0])
    timing = {"tsample": scalar("latch_tsample"), "dac_step": scalar("dac_step"), "dlev_step": scalar("dlev_step"),
              "threshold": lambda v: front_end_fit.latch_threshold(table, v)}
    model = {"train_us": train["train_us"], "eye_model_mv": eye["eye_mv"], "margin_model_mv": eye["margin_mv"]}
    lines = [f"parameter file {project_paths.shown(params)}", f"trained codes {json.dumps(codes)}",
             f"front end fitted at Cs {corner.simulated}; the training's Cs codes, round by round: {rounds}",
             *(f"model train {k}: {v}" for k, v in train.items()),
             *(f"model codes {k}: {v}" for k, v in eye.items())]
    (folder / "lane_model.txt").write_text("\n".join(lines) + "\n")
    return codes, model, timing


def model_bathtub(env, codes):
    """The model's bathtub at the trained codes (mode bathtub, docs/model.md, section Bathtub), on the parameter
    file and the model build that model_codes made in env['dir']: BER against the sampling phase and against
    each latch's threshold, reckoned statistically with the set's input noise and 0.01 UI rms of random jitter.
    Writes the curves to bathtub.csv (for scripts/plot_bathtub.py) and the openings with their edges to
    bathtub_openings.txt in env['dir']; returns the four openings that the bench prints (diagnostics: no row
    names them): hopen_1e6_ps, hopen_1e12_ps, vopen_1e6_mv, vopen_1e12_mv."""
    folder = Path(env["dir"])
    params = folder / "blockruns" / f"model_params_{env['corner']}.txt"
    if not params.is_file():
        raise LaneError(f"bathtub: the block runs' parameter file {params} is missing")
    # the model that model_codes built in this run's folder, as the parameter file above
    binary = folder / "model_build" / model_run.BINARY
    if not binary.is_file():
        raise LaneError(f"bathtub: the model build {binary} is missing")
    model_codes_held = {name: codes[name] for name in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
    run = model_run.run_model(params, folder / "model" / "bathtub", "bathtub", binary=binary,
                              codes=model_codes_held, len_cm=LEN_CM, rj_ui=0.01)
    if run["assert_failures"]:
        raise LaneError("bathtub: assertion failures: " + "; ".join(run["assertions"]))
    ui_s = 1e-9 / env["gbps"]
    openings = model_run.bathtub_openings(run, ui_s)
    title = (f"model bathtub at {env['corner']} (lane bench run in {project_paths.shown(folder)}; block runs at "
             f"{env['corner']}, wscale {env['wscale']:g}, {LEN_CM:g} cm; the trained codes)")
    model_run.write_bathtub_csv(folder / "bathtub.csv", run, title, ui_s)
    lines = [title, f"noise {run['bt_noise_mv']} mV rms, random jitter {run['bt_rj_ui']} UI rms, "
             f"{run['bt_decisions_phase']} decisions at each phase offset"]
    lines += [f"{key}: {value}" for key, value in openings.items()]
    (folder / "bathtub_openings.txt").write_text("\n".join(lines) + "\n")
    return {name: openings[name] for name in ("hopen_1e6_ps", "hopen_1e12_ps", "vopen_1e6_mv", "vopen_1e12_mv")}


def power_budget(env, codes):
    """The power budget block by block (python/stabaud/budget.py: block runs at the lane's activity, on the
    codes the lane runs) in env['dir']/budget, its table in budget_table.md there; returns budget_pj (pJ a bit).
    It needs the codes only, so main runs it beside the transistor lane."""
    result = budget.run(env, Path(env["dir"]) / "budget", codes, jobs=signoff_env.share(BUDGET_SHARE))
    return float(result["pj_per_bit"])


def budget_figures(budget_pj, energy_pj):
    """budget_pj and budget_vs_lane_pct: the budget's difference from the lane's measured energy_pj, in % of it."""
    return {"budget_pj": budget_pj, "budget_vs_lane_pct": 100 * (budget_pj - energy_pj) / energy_pj}


def wants_budget(env):
    return env["corner"] == BUDGET_CORNER and abs(env["gbps"] - BUDGET_GBPS) < 1e-9 and env["wscale"] == 1


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="the lane bench (sign-off command bench)")
    ap.add_argument("--codes", help="outside sign-off: codes from this TOML file instead of the model's training "
                                    "(no block runs and no model figures then: the eye at the clock crossings)")
    args = ap.parse_args(argv)
    try:
        env = environment()
        if args.codes:
            codes, model, timing = read_codes(args.codes), {}, {}
        else:
            codes, model, timing = model_codes(env)
        # the budget's block runs need the codes alone: they run beside the transistor lane, each in its own
        # folder (the lane in env['dir'], the budget in env['dir']/budget); leaving the pool waits for the
        # budget, also when the lane has failed
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            budget_job = pool.submit(power_budget, env, codes) if wants_budget(env) else None
            figures = transistor_lane(env, codes, **timing)
        budget_pj = budget_job.result() if budget_job else None
        if model:
            figures["eye_model_mv"] = model["eye_model_mv"]
            figures["eye_error_pct"] = 100 * abs(model["eye_model_mv"] - figures["eye_mv"]) / abs(figures["eye_mv"])
            figures["model_train_us"] = model["train_us"]
        figures.update({f"code_{name}": value for name, value in codes.items()})
        if model:
            figures.update(model_bathtub(env, codes))   # the model's bathtub at the trained codes
        if budget_job:
            figures.update(budget_figures(budget_pj, figures["energy_pj"]))
    except (LaneError, measure.MeasureError, blockruns.BlockRunError, model_run.ModelRunError,
            budget.BudgetError, OSError, ValueError) as error:
        print(f"lane: failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
