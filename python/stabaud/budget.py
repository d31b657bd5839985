"""The slice's power budget, block by block, at the lane's activity: block runs on transistors at one corner.

    run(env, folder, codes, jobs=None) -> result (a dict, below)
    format_table(result) -> a Markdown table: block, uW, fJ/bit, and the total

env: header, netlist, dir, corner, vdd, temp, process, gbps, wscale, as python/stabaud/blockruns.py's
environment() reads them from sign-off's SIGNOFF_* variables. codes: the codes the lane trained, a dict like
{"cs": 7, "alpha": 48, "pii": 5, "pia": 8, "dlev": 81, "dlev_neg": 0}; piq, when left out, is pii + 16 (the
slice's Q interpolator), and when given it must be that. Every run goes into `folder`; nothing is cached.

The runs (at most `jobs` ngspice processes at once, one thread each; by default JOBS_SHARE of the machine's cores,
signoff_env.share):

1. interpolators: the interpolator linearity bench's decks (python/stabaud/pi_decks.py, which benches/pi_lin.py runs): its pin deck (one dt_latch's
   clock pin capacitances at this corner), then its code deck at each distinct code of pii, piq and pia:
   pi_slice on its own supply source (vpi) behind the bench quadrature clocks, each output into a clkbuf
   loaded by five latch clock pins and the routes, as in the slice (the interpolator's own load is the
   clkbuf's input and two route loads there as in rx_slice). The interpolator's power is its source's mean
   over the bench's settled cycles (pi_lin.SETTLE_CYCLES on, pi_lin.MEASURE_CYCLES long). The last settled
   period of out_p and out_n is kept for run 2.
2. the rest of the slice ("blocks" run): every instance and route load of circuits/rx_slice.spice but the
   three interpolators, read from that file's text by the DFE timing bench's reader (benches/dfe_timing.py,
   slice_block), behind the lane's transmitter (PRBS7, python/stabaud/lane_deck.py's parts) and the 20 cm
   channel, the codes as DC levels through 1 kohm, 1 fF on every bus output and on ck2 as in the lane deck,
   and the lane deck's power-up state for the divider and the two retiming latches that hold at t = 0. Each
   instance's vdd pin has its own source at the corner's vdd (vb_<instance>). The six interpolator output
   nets (pi_ip .. pi_an) are driven by ideal behavioural sources (pwl of TIME: no breakpoints) that repeat
   run 1's settled period of out_p and out_n at the same absolute time (the bench clocks start at the same
   instant in both decks), so every clock buffer sees the interpolator's own edges at the lane's phase;
   before the first settled edge each holds its power-up level (out_p low, out_n high). The power of each
   source is its mean over a window of WINDOW_BITS bits, a whole number of 2 GHz word clock periods (8 UI),
   starting LEAD_S + LEAD_BITS UI after the first bit (the channel and CTLE's delay, then the latches,
   selectors and demux pipeline), rounded up to a whole word period; the run ends with the window. The
   window must hold data: the share of words at which the bus lines change must be at least
   MIN_TOGGLE_SHARE (PRBS7 changes a line at about half of them).

Why the rest of the slice runs as one deck and not block by block: the clock buffers, latches, selectors,
divider and demux cells draw their power from the edges and data that the neighbouring blocks give them
and from the loads those blocks put on them; each in a deck of its own would need those inputs and loads
made by sources, and the run would be no shorter (each needs the channel's delay and a few ns of data). The
interpolators are the exception: their input (the bench clocks, a fixed code) and load (a clkbuf and two
route loads) are known exactly, so they run alone in the decks the interpolator bench already has, and take
444 of the slice's 1,423 devices out of the long run. The whole slice (the lane deck) is not run here: it is
the lane itself, and the budget is set beside the lane's figure as a check made from other runs.

Power: P = mean over the window of -v(vdd_x) * i(vb_x), the trapezoid rule on ngspice's own time points
with the window's ends interpolated (measure.energy_per_bit). ngspice gives the current through a voltage
source from its + node through the source, so a source that delivers power reads a negative current.

result: {"corner", "vdd", "gbps", "codes", "rows": [key, ...] in table order, "labels": {key: text},
"uw": {key: microwatts}, "fj_per_bit": {key: fJ a bit at gbps}, "total_uw", "total_fj_per_bit", "pj_per_bit",
"instances_uw": {instance: microwatts}, "window_s": (start, stop), "bus_toggle_share", "cpu_s", "wall_s",
"runs": {name: text}}. Raises BudgetError on a failed run, a missing or garbled file or vector, a power that
is not positive and finite, a window without data, or an instance of rx_slice that no row takes.
"""

import concurrent.futures
import importlib.util
import json
import math
import os
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

from stabaud import blockruns, lane_deck, measure, netlist, ngspice, pi_decks, prbs, signoff_env, sources

ROOT = Path(__file__).resolve().parents[2]
RX_SLICE = ROOT / "circuits" / "rx_slice.spice"
CTLE = ROOT / "circuits" / "ctle.spice"
CHANNEL = ROOT / "benches" / "channel.spice"

LEN_CM = 20.0            # the lane's channel (benches/lane.py's LEN_CM)
# The blocks run's largest time step and solver: the lane's (benches/lane.py: 2 ps with KLU). At tt, at the
# lane's trained codes (runs outside sign-off, schematic netlists of commit 50b19ac), 1 ps with the default solver
# gave the same total within 0.003 % and every instance within 0.22 uW, in 249 s of ngspice CPU against 148 s.
STEP = 2e-12
KLU = True
WINDOW_BITS = 64         # bits in the power window: 8 words, 16 periods of the 4 GHz clocks
# ngspice processes at once by default: an eighth of the machine's cores, at least one (1 on 8 cores; the lane
# bench gives its own share, beside its transistor lane)
JOBS_SHARE = 1 / 8
LEAD_S = 1.45e-9         # the channel and CTLE's delay at 20 cm (blockruns.pulse_window's)
LEAD_BITS = 16           # then the latches, selectors, divider and demux pipeline: two words
WORD_UI = 8              # the 2 GHz word clock's period in UI: the window is a whole number of them
MIN_TOGGLE_SHARE = 0.25  # bus line changes a word in the window, at least (PRBS7 gives about 0.5)
PWL_TOL = 1e-3           # V: the interpolator outputs' repeated period, thinned to this error
MAX_SUM_ERROR = 1e-9     # relative: the rows must add up to the total

# Rows of the table, in order: (key, label, instances of rx_slice). The interpolators' rows come from run 1
# (PI_ROWS), every other from run 2, one supply source an instance.
PI_ROWS = [
    ("pi_i", "interpolator, data I (pi_slice at pii)", "xpii", "pii", ("pi_ip", "pi_in")),
    ("pi_q", "interpolator, data Q (pi_slice at piq)", "xpiq", "piq", ("pi_qp", "pi_qn")),
    ("pi_a", "interpolator, adaptive (pi_slice at pia)", "xpia", "pia", ("pi_ap", "pi_an")),
]
BLOCK_ROWS = [
    ("rx_term", "rx_term", ("xterm",)),
    ("ctle", "CTLE, both stages (ctle)", ("xctle",)),
    ("dfe_latches", "DFE latches (8 dt_latch)", tuple(f"xl{s}{k}" for k in range(4) for s in "hl")),
    ("adaptive_latch", "adaptive sampler (dt_latch)", ("xlad",)),
    ("selectors", "selectors with their retiming latches (4 dfe_sel)", tuple(f"xsel{k}" for k in range(4))),
    ("dac_alpha", "alpha DAC (rdac7)", ("xdaca",)),
    ("dac_adaptive", "adaptive DAC (rdac7)", ("xdacd",)),
]
CLOCK_ROWS = [
    ("clkbuf_ck0", "clock buffer to ck0 (clkbuf)", ("xcb0",)),
    ("clkbuf_ck180", "clock buffer to ck180 (clkbuf)", ("xcb180",)),
    ("clkbuf_ck90", "clock buffer to ck90 (clkbuf)", ("xcb90",)),
    ("clkbuf_ck270", "clock buffer to ck270 (clkbuf)", ("xcb270",)),
    ("clkbuf_cka", "clock buffer to cka (clkbuf)", ("xcba",)),
    ("clkbuf_ckab", "clock buffer to ckab (clkbuf)", ("xcbab",)),
    ("clkbuf_cka2p", "clock buffer to cka2p, demux group A (clkbuf)", ("xcbap",)),
    ("clkbuf_cka2n", "clock buffer to cka2n, demux group A (clkbuf)", ("xcban",)),
    ("clkbuf_ck2n", "clock buffer to ck2_n, demux group B (clkbuf)", ("xcbbp",)),
    ("clkbuf_ck2p", "clock buffer to ck2_p, demux group B (clkbuf)", ("xcbbn",)),
    ("div2", "divider (div2)", ("xdiv",)),
    ("demux", "demux cells (9 demux2)", ("xdm0", "xdm1", "xem0", "xem1", "xdma", "xdm2", "xdm3", "xem2", "xem3")),
]
RUN2_ROWS = BLOCK_ROWS + CLOCK_ROWS
# table order: the front end, the samplers and DACs, the interpolators, the clock buffers, divider and demux
ROW_ORDER = [key for key, _, _ in BLOCK_ROWS] + [key for key, *_ in PI_ROWS] + [key for key, _, _ in CLOCK_ROWS]
CELLS = ("rx_term", "ctle", "dt_latch", "dfe_sel", "rdac7", "clkbuf", "div2", "demux2")
DROP = tuple(inst for _, _, inst, _, _ in PI_ROWS)


class BudgetError(RuntimeError):
    """A budget run that failed, or a power that can't be made from it."""


# ---------------------------------------------------------------------------------------------- helpers

def _load(name, path):
    """A bench script as a module (its decks and readers)."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def full_codes(codes):
    """The lane's codes with piq = pii + 16 filled in where it is left out, checked (lane_deck.check_codes)."""
    if not isinstance(codes, dict):
        raise BudgetError(f"codes: a dict is needed, not {type(codes).__name__}")
    codes = dict(codes)
    if "piq" not in codes and isinstance(codes.get("pii"), int) and not isinstance(codes.get("pii"), bool):
        codes["piq"] = (codes["pii"] + 16) % 64
    try:
        return lane_deck.check_codes(codes)
    except ValueError as error:
        raise BudgetError(str(error)) from None


def mean_power(t, v, i, start, stop, what):
    """Mean power that a supply source delivers from start to stop, W: -integral of v * i dt / (stop - start)
    (ngspice's i(v) is negative while the source delivers power). Raises BudgetError for a bad waveform, a
    window outside the run, or a result that is not positive and finite."""
    try:
        energy = measure.energy_per_bit(t, v, i, start, stop, 1)
    except measure.MeasureError as error:
        raise BudgetError(f"{what}: {error}") from None
    power = energy / (stop - start)
    if not math.isfinite(power):
        raise BudgetError(f"{what}: the power is not finite")
    if not power > 0:
        raise BudgetError(f"{what}: the supply delivers {power * 1e6:.4g} uW, not a positive power (a source that "
                          "delivers power reads a negative current in ngspice)")
    return power


def window(gbps, len_cm=LEN_CM, lead_s=LEAD_S, lead_bits=LEAD_BITS, bits=WINDOW_BITS):
    """(start, stop) of the power window, s: from the channel's delay (lead_s, scaled with the length) plus
    lead_bits UI, rounded up to a whole word period, for `bits` bits (a whole number of word periods)."""
    if not gbps > 0:
        raise BudgetError(f"rate {gbps!r} Gb/s: must be positive")
    if bits <= 0 or bits % WORD_UI:
        raise BudgetError(f"window of {bits} bits: a positive multiple of {WORD_UI}")
    ui = 1e-9 / gbps
    word = WORD_UI * ui
    start = math.ceil((lead_s * len_cm / 20 + lead_bits * ui) / word - 1e-9) * word
    return start, start + bits * ui


def thin(t, v, tol=PWL_TOL):
    """Indices of the samples to keep so that straight lines between them stay within tol of every sample
    (the first and last always kept)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BudgetError("thin: a finite waveform of at least two samples is needed")
    keep, a = [0], 0
    for b in range(2, t.size):
        # would the line from a to b hold every sample between them?
        seg = slice(a + 1, b)
        line = v[a] + (v[b] - v[a]) * (t[seg] - t[a]) / (t[b] - t[a])
        if np.max(np.abs(line - v[seg])) > tol:
            keep.append(b - 1)
            a = b - 1
    keep.append(t.size - 1)
    return np.asarray(keep)


def settled_period(t, v, start, period, dt=1e-12):
    """One period of v from `start`, on a dt grid: (phase from start, values), the phase rising from 0 to one
    period inclusive (the last value equal to the first, as the waveform repeats)."""
    n = int(round(period / dt))
    if abs(n * dt - period) > 1e-15:
        raise BudgetError(f"period {period:.6g} s is not a whole number of {dt:.3g} s steps")
    grid = start + dt * np.arange(n + 1)
    t = np.asarray(t, dtype=float)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise BudgetError(f"settled period {grid[0]:.4g} to {grid[-1]:.4g} s lies outside the run")
    values = np.interp(grid, t, np.asarray(v, dtype=float))
    values[-1] = values[0]
    return grid - start, values


def repeat_period(phase, p_values, n_values, period, origin, stop, vdd):
    """PWL corners (t, v) of out_p and out_n that repeat one period (phase 0 at `origin` + k periods, k any
    integer) up to `stop`, each holding its power-up level (out_p low, out_n high) before out_p's first
    rising mid-supply crossing less a quarter period. Raises unless out_p is low and out_n high there."""
    phase = np.asarray(phase, dtype=float)
    k0 = math.floor(-origin / period) - 1
    k1 = math.ceil((stop - origin) / period) + 1
    times = np.concatenate([origin + k * period + phase[:-1] for k in range(k0, k1)])
    ps = np.tile(p_values[:-1], k1 - k0)
    ns = np.tile(n_values[:-1], k1 - k0)
    inside = times >= 0
    times, ps, ns = times[inside], ps[inside], ns[inside]
    rises = measure.crossings(times, ps, vdd / 2, 0.1 * vdd)
    rises = rises[rises >= period / 4]
    if rises.size == 0:
        raise BudgetError("interpolator output: no rising crossing of out_p to start from")
    hold = rises[0] - period / 4
    p_hold, n_hold = np.interp(hold, times, ps), np.interp(hold, times, ns)
    if p_hold > 0.1 * vdd or n_hold < 0.9 * vdd:
        raise BudgetError(f"interpolator output: out_p {p_hold:.3f} V and out_n {n_hold:.3f} V a quarter period "
                          "before out_p's first rise, not low and high")
    after = (times > hold) & (times <= stop)
    t_out = np.concatenate([[0.0, hold], times[after]])
    out = []
    for held, values in ((p_hold, ps), (n_hold, ns)):
        v = np.concatenate([[held, held], values[after]])
        keep = thin(t_out, v)
        out.append(list(zip(t_out[keep], v[keep])))
    return out


def pwl_source(name, node, points, per_line=6):
    """An ideal voltage from node to ground through the corners given, as a behavioural source of TIME: an
    independent PWL source sets a breakpoint at every corner, and ngspice cuts its step after each one (the
    blocks run took 5 times as long); the B source follows the same lines with no breakpoint."""
    pairs = [f"{t:.12g}, {v:.6g}" for t, v in points]
    if len(pairs) < 2:
        raise BudgetError(f"{name}: fewer than two corners")
    lines = [f"{name} {node} 0 V = pwl(TIME,"]
    for k in range(0, len(pairs), per_line):
        last = k + per_line >= len(pairs)
        lines.append("+ " + ", ".join(pairs[k:k + per_line]) + (")" if last else ","))
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------- the decks

def slice_text(path=RX_SLICE):
    if not Path(path).is_file():
        raise BudgetError(f"{path} is missing")
    return Path(path).read_text()


def block_instances(dfe_timing, text):
    """rx_slice's instances but the interpolators, its route loads on their nodes and its .param lines
    (dfe_timing.slice_block), every instance checked against the rows: each row's instances present, each
    kept instance in one row."""
    try:
        instances, loads, params = dfe_timing.slice_block(text, drop=DROP, cells=CELLS)
    except dfe_timing.BenchError as error:
        raise BudgetError(str(error)) from None
    named = [inst for _, _, insts in RUN2_ROWS for inst in insts]
    if len(set(named)) != len(named):
        raise BudgetError("budget rows: an instance is in two rows")
    missing = [inst for inst in named if inst not in instances]
    if missing:
        raise BudgetError(f"rx_slice: no instance {', '.join(missing)}, which the budget's rows name")
    extra = [inst for inst in instances if inst not in named]
    if extra:
        raise BudgetError(f"rx_slice: instance {', '.join(extra)} is in no row of the budget")
    return instances, loads, params


def cell_ports(netlist_path, ctle_path=CTLE):
    """{cell: [ports]} of the leaf netlist and ctle.spice, lower case."""
    try:
        text = netlist.include_text(netlist_path) + "\n" + Path(ctle_path).read_text()
    except (netlist.NetlistError, OSError) as error:
        raise BudgetError(str(error)) from None
    ports = {}
    for cell in CELLS:
        found = netlist.subckt_ports(text, cell)
        if found is None:
            raise BudgetError(f"{netlist_path} (with {Path(ctle_path).name}) holds no .subckt {cell}")
        ports[cell] = [p.lower() for p in found]
        if "vdd" not in ports[cell]:
            raise BudgetError(f"{cell} has no vdd port")
    return ports


def supply_name(inst):
    return f"vb_{inst}", f"vdd_{inst}"


def block_nodes(inst, nodes, cell, ports):
    """The instance's nodes with its vdd pin on its own supply node and vss on ground."""
    if len(nodes) != len(ports[cell]):
        raise BudgetError(f"{inst}: {len(nodes)} nodes but {cell} has {len(ports[cell])} ports")
    k = ports[cell].index("vdd")
    if nodes[k] != "vdd":
        raise BudgetError(f"{inst}: its vdd pin is on {nodes[k]}, not on the slice's vdd")
    out = list(nodes)
    out[k] = supply_name(inst)[1]
    if "vdd" in out:
        raise BudgetError(f"{inst}: the slice's vdd reaches a pin other than its supply")
    return ["0" if n == "vss" else n for n in out]


def blocks_vectors(instances):
    buses = lane_deck.BUS + lane_deck.EBUS + lane_deck.ABUS
    vectors = [f"i({supply_name(inst)[0]})" for inst in instances]
    vectors += [f"v({supply_name(inst)[1]})" for inst in instances]
    vectors += [f"v({n})" for n in buses + ["ck2_p", "ck0", "slp", "sln"]]
    return vectors


def blocks_deck(parts, block, ports, codes, pi_points, gbps, vdd, stop, step, klu, wrdata):
    """The blocks run's deck (run 2 of the module's text). pi_points: {node: PWL corners} of the six
    interpolator output nets. Returns (deck text, vectors)."""
    instances, loads, params = block
    kept = {n for nodes, _ in instances.values() for n in nodes}
    driven = set(pi_points)
    for node in (n for _, _, _, _, pair in PI_ROWS for n in pair):
        if node not in driven:
            raise BudgetError(f"no source for the interpolator output {node}")
        if node not in kept:
            raise BudgetError(f"rx_slice: no kept block reaches the interpolator output {node}")
    if lane_deck.PAD_P not in kept or lane_deck.PAD_N not in kept:
        raise BudgetError("rx_slice: the kept blocks do not reach the pads")
    outs = lane_deck.BUS + lane_deck.EBUS + lane_deck.ABUS + ["ck2_p", "ck2_n"]
    if any(n not in kept for n in outs):
        raise BudgetError("rx_slice: the kept blocks do not reach every bus output")
    run = lane_deck.Run(gbps=gbps, vdd=vdd, stop=stop, step=step, wrdata=wrdata, len_cm=LEN_CM, klu=klu)
    ui = 1e-9 / gbps
    bits = prbs.prbs7(int(math.ceil(stop / ui)) + 16)
    code_lines = [sources.code(name, lane_deck.bits_of(codes[name], lane_deck.WIDTHS[name]), name).rstrip("\n")
                  for name in ("cs", "alpha", "dlev")]
    level = "{vdd}" if codes["dlev_neg"] else "0"
    code_lines.append(f"vcode_dlev_neg code_dlev_neg 0 {level}\nrcode_dlev_neg code_dlev_neg dlev_neg "
                      f"{lane_deck.CODE_R}")
    for name in ("cs", "alpha", "dlev"):
        for k in range(lane_deck.WIDTHS[name]):
            if f"{name}{k}" not in kept:
                raise BudgetError(f"rx_slice: no kept block reaches the code pin {name}{k}")
    body = [
        "* Stabaud budget: rx_slice without its three interpolators, every instance on a supply source of its",
        "* own, behind the lane's transmitter and channel (written by python/stabaud/budget.py)",
        *(f'.include "{Path(p)}"' for p in (parts.header, parts.netlist, parts.ctle, parts.channel)),
        *params,
        "* ---- transmitter and channel, as in the lane deck",
        sources.transmitter(bits, gbps, "tx", lane_deck.TX_P, lane_deck.TX_N).rstrip("\n"),
        lane_deck.channel_instance(run),
        "* ---- codes: DC levels through a resistor",
        *code_lines,
        "* ---- the interpolator outputs: their own settled period from the interpolator runs, repeated",
        *(pwl_source(f"bpi_{node}", node, pts) for node, pts in sorted(pi_points.items())),
        "* ---- a supply source for each instance",
        *(f"{supply_name(inst)[0]} {supply_name(inst)[1]} 0 {{vdd}}" for inst in instances),
        "* ---- the slice's instances and route loads (circuits/rx_slice.spice) but the interpolators",
    ]
    for inst, (nodes, cell) in instances.items():
        body.append(f"{inst} " + " ".join(block_nodes(inst, nodes, cell, ports)) + f" {cell}")
    body += [f"{name} {'0' if node == 'vss' else node} 0 {value}" for name, node, value in loads]
    body.append("* ---- the deserialiser's flip-flop inputs: 1 fF on each bus output and on ck2 (as the lane deck)")
    body += [f"cl_{n} {n} 0 1f" for n in outs]
    ic = [(n, share) for n, share in lane_deck.POWER_UP if n in kept and n not in driven]
    if ic:
        body.append("* ---- the lane deck's power-up state of the divider and the retiming latches that hold at t = 0")
        body.append(".ic " + " ".join(f"v({n})={share * vdd:.6g}" for n, share in ic))
    vectors = blocks_vectors(instances)
    body += [lane_deck._control(run, vectors), ".end"]
    return "\n".join(body) + "\n", vectors


# ---------------------------------------------------------------------------------------------- reading

def read_vectors(path, names):
    """The named columns of a wrdata file, with BudgetError for a missing or garbled file or a missing vector."""
    try:
        wave = ngspice.read_wrdata(path, names)
    except ngspice.NgspiceError as error:
        raise BudgetError(str(error)) from None
    for name in names:
        if len(wave[name]) < 2:
            raise BudgetError(f"{path}: vector {name} has fewer than two points")
        if np.iscomplexobj(wave[name]):
            raise BudgetError(f"{path}: vector {name} is complex, not a transient's")
    return wave


def instance_powers(wave, instances, start, stop):
    """{instance: W} from the blocks run's vectors (each instance's own source)."""
    t = np.asarray(wave["time"], dtype=float)
    out = {}
    for inst in instances:
        source, node = supply_name(inst)
        out[inst] = mean_power(t, wave[f"v({node})"], wave[f"i({source})"], start, stop, f"{source} ({inst})")
    return out


def toggle_share(wave, start, stop, vdd, gbps):
    """Changes of the d and e bus lines in the window (mid-supply crossings) per line and word."""
    t = np.asarray(wave["time"], dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BudgetError("the window holds no time point of the run")
    words = (stop - start) * gbps * 1e9 / WORD_UI
    changes = 0
    for n in lane_deck.BUS + lane_deck.EBUS:
        v = np.asarray(wave[f"v({n})"], dtype=float)[inside] - vdd / 2
        changes += int(np.count_nonzero(np.signbit(v[1:]) != np.signbit(v[:-1])))
    return changes / (words * len(lane_deck.BUS + lane_deck.EBUS))


def rows_from(instances_w, pi_w, gbps):
    """{row: uW} and {row: fJ/bit} from the instances' and the interpolators' powers (W)."""
    uw = {}
    for key, _, insts in RUN2_ROWS:
        missing = [inst for inst in insts if inst not in instances_w]
        if missing:
            raise BudgetError(f"row {key}: no power for {', '.join(missing)}")
        uw[key] = 1e6 * sum(instances_w[inst] for inst in insts)
    for key, *_ in PI_ROWS:
        if key not in pi_w:
            raise BudgetError(f"row {key}: no interpolator power")
        uw[key] = 1e6 * pi_w[key]
    for key, value in uw.items():
        if not (math.isfinite(value) and value > 0):
            raise BudgetError(f"row {key}: {value!r} uW is not a positive power")
    uw = {key: uw[key] for key in ROW_ORDER}
    return uw, {key: value / gbps for key, value in uw.items()}   # uW / (Gb/s) = fJ a bit


# ---------------------------------------------------------------------------------------------- the runs

class _Runner:
    """ngspice runs in one folder, at most `jobs` at once; a failure stops the ones still waiting."""

    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.gate = threading.Semaphore(max(1, int(jobs)))
        self.failed = threading.Event()
        self.times = {}

    def __call__(self, name, call):
        with self.gate:
            if self.failed.is_set():
                raise BudgetError(f"{name}: not run, an earlier run failed")
            start = time.time()
            try:
                return call()
            except BaseException:
                self.failed.set()
                raise
            finally:
                self.times[name] = time.time() - start


def pi_runs(pi_lin, runner, env, codes, folder, details):
    """Run 1: {row: W} and {row: (phase, out_p, out_n) of one settled period}."""
    header, net = str(env["header"]), str(env["netlist"])
    try:
        vdd_h, gbps_h = pi_lin.corner_params(Path(header).read_text())
        text = pi_lin.netlist_text(net)
    except pi_lin.BenchError as error:
        raise BudgetError(str(error)) from None
    if abs(vdd_h - env["vdd"]) > 1e-9 or abs(gbps_h - env["gbps"]) > 1e-9:
        raise BudgetError(f"the header's vdd {vdd_h:g} V and gbps {gbps_h:g} differ from env's {env['vdd']:g} V and "
                          f"{env['gbps']:g}")
    if pi_lin.EDGE != sources.CLOCK_EDGE:
        raise BudgetError("the interpolator bench's clock edges differ from the lane's bench clocks")
    ports = pi_lin.subckt_ports(text, "dt_latch")
    if ports is None:
        raise BudgetError(f"{net} holds no .subckt dt_latch")
    vdd, period = env["vdd"], 4e-9 / env["gbps"]

    def bench(name, deck):
        try:
            return runner(name, lambda: pi_lin.run(name, deck, folder))
        except (pi_lin.BenchError, ValueError) as error:   # ValueError: a waveform file that does not parse
            raise BudgetError(f"{name}: {error}") from None

    try:
        pins = pi_lin.pin_capacitance(bench("budget_pins", pi_lin.pin_deck(header, net, period, ports)), vdd, period)
    except pi_lin.BenchError as error:
        raise BudgetError(str(error)) from None
    details.append(f"latch clock pins (pi_lin pin deck): clk {pins[0] * 1e15:.4f} fF, clkb {pins[1] * 1e15:.4f} fF")
    distinct = sorted({codes[code] for _, _, _, code, _ in PI_ROWS})
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(len(distinct)) as pool:
        for code in distinct:
            deck = pi_lin.code_deck(code, header, net, period, pins=pins)
            jobs[code] = pool.submit(bench, f"budget_pi_code{code}", deck)
        data = {code: job.result() for code, job in jobs.items()}
    start, stop = pi_lin.SETTLE_CYCLES * period, (pi_lin.SETTLE_CYCLES + pi_lin.MEASURE_CYCLES) * period
    power, shape = {}, {}
    for key, _, inst, code_name, _ in PI_ROWS:
        array = data[codes[code_name]]
        if array.ndim != 2 or array.shape[1] != 6:
            raise BudgetError(f"interpolator run at code {codes[code_name]}: {array.shape[1]} columns, expected 6 "
                              "(time, cki_p, ck0, pio_p, pio_n, i(vpi))")
        t, _, _, pio_p, pio_n, ipi = array.T
        power[key] = mean_power(t, np.full(t.size, vdd), ipi, start, stop, f"vpi at code {codes[code_name]} ({inst})")
        # the output's last two settled periods must agree: the crossing within 0.5 ps
        rises = measure.crossings(t, pio_p, vdd / 2, 0.1 * vdd)
        last = [r for r in rises if stop - 2 * period <= r < stop]
        if len(last) != 2 or abs(last[1] - last[0] - period) > 0.5e-12:
            raise BudgetError(f"interpolator at code {codes[code_name]}: out_p rises at "
                              f"{[round(r * 1e12, 2) for r in last]} ps in its last two settled periods, not one "
                              "period apart")
        phase, p_values = settled_period(t, pio_p, stop - period, period)
        _, n_values = settled_period(t, pio_n, stop - period, period)
        shape[key] = (phase, p_values, n_values)
        details.append(f"{inst} at code {codes[code_name]}: {power[key] * 1e6:.2f} uW (vpi over "
                       f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns); out_p rises at "
                       f"{(last[1] % period) * 1e12:.2f} ps in the bench clock's period")
    return power, shape, stop - period


def run(env, folder, codes, jobs=None, step=None, klu=None, bits=WINDOW_BITS):
    """The budget at env's corner (module text). jobs: ngspice processes at once (default JOBS_SHARE of the
    cores); step, klu: the blocks run's largest step and solver (default STEP and KLU); bits: the power window's
    length in bits."""
    jobs = signoff_env.share(JOBS_SHARE) if jobs is None else jobs
    try:
        env = blockruns.check_env(env)
    except blockruns.BlockRunError as error:
        raise BudgetError(str(error)) from None
    codes = full_codes(codes)
    step = STEP if step is None else float(step)
    klu = KLU if klu is None else bool(klu)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(ngspice.spiceinit_text())   # pi_lin's runner reads the folder's
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall0 = time.time()
    pi_lin = pi_decks
    dfe_timing = _load("stabaud_budget_dfe_timing", ROOT / "benches" / "dfe_timing.py")
    for path in (CTLE, CHANNEL):
        if not path.is_file():
            raise BudgetError(f"{path} is missing")
    block = block_instances(dfe_timing, slice_text())
    ports = cell_ports(env["netlist"])
    parts = lane_deck.Parts(env["header"], env["netlist"], CTLE, RX_SLICE, CHANNEL)
    vdd, gbps = env["vdd"], env["gbps"]
    details = []
    runner = _Runner(folder, jobs)

    # ---- run 1: the interpolators
    pi_w, shape, origin = pi_runs(pi_lin, runner, env, codes, folder, details)

    # ---- run 2: the rest of the slice
    start, stop = window(gbps, bits=bits)
    end = stop + 2 * step
    period = 4e-9 / gbps
    delay = blockruns.lane_clock_delay()    # the lane's bench clocks start here; pi_lin's at 0
    pi_points = {}
    for key, _, inst, _, (node_p, node_n) in PI_ROWS:
        phase, p_values, n_values = shape[key]
        p_pts, n_pts = repeat_period(phase, p_values, n_values, period, origin + delay, end, vdd)
        pi_points[node_p], pi_points[node_n] = p_pts, n_pts
    name = "budget_blocks"
    deck, vectors = blocks_deck(parts, block, ports, codes, pi_points, gbps, vdd, end, step, klu, f"{name}.txt")
    wave_path = folder / f"{name}.txt"
    if wave_path.exists():
        wave_path.unlink()
    try:
        runner(name, lambda: ngspice.run(deck, folder, name))
    except ngspice.NgspiceError as error:
        raise BudgetError(f"ngspice: {error}") from None
    wave = read_vectors(wave_path, ["time", *vectors])
    t = np.asarray(wave["time"], dtype=float)
    if t[-1] < end * (1 - 1e-6):
        raise BudgetError(f"the blocks run stopped at {t[-1]:.4g} s of {end:.4g} s: see {folder / (name + '.log')}")
    instances = list(block[0])
    inst_w = instance_powers(wave, instances, start, stop)
    share = toggle_share(wave, start, stop, vdd, gbps)
    if share < MIN_TOGGLE_SHARE:
        raise BudgetError(f"the bus lines changed at {share:.2f} of the words in the window, under "
                          f"{MIN_TOGGLE_SHARE}: the data do not reach the bus there, so this is not the lane's "
                          "activity")
    uw, fj = rows_from(inst_w, pi_w, gbps)
    total = sum(uw.values())
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    labels = {key: label for key, label, *_ in PI_ROWS + RUN2_ROWS}
    result = {
        "corner": env["corner"], "vdd": vdd, "gbps": gbps, "codes": codes,
        "rows": list(ROW_ORDER), "labels": labels, "uw": uw, "fj_per_bit": fj,
        "total_uw": total, "total_fj_per_bit": total / gbps, "pj_per_bit": total / gbps / 1e3,
        "instances_uw": {inst: 1e6 * w for inst, w in inst_w.items()},
        "window_s": (start, stop), "bus_toggle_share": share, "cpu_s": cpu, "wall_s": time.time() - wall0,
        "runs": {n: f"{s:.0f} s wall" for n, s in runner.times.items()},
        "step_s": step, "klu": klu,
    }
    write_report(folder, env, result, details)
    return result


# ---------------------------------------------------------------------------------------------- the report

def _check_result(result):
    for key in ("rows", "labels", "uw", "fj_per_bit", "total_uw", "total_fj_per_bit"):
        if key not in result:
            raise BudgetError(f"budget result: {key} missing")
    rows = result["rows"]
    if not rows:
        raise BudgetError("budget result: no rows")
    for key in rows:
        for table in ("labels", "uw", "fj_per_bit"):
            if key not in result[table]:
                raise BudgetError(f"budget result: {table} has no {key}")
        for table in ("uw", "fj_per_bit"):
            value = result[table][key]
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BudgetError(f"budget result: {table}[{key}] = {value!r}, not a positive power")
    for table, total in (("uw", "total_uw"), ("fj_per_bit", "total_fj_per_bit")):
        summed = sum(result[table][key] for key in rows)
        if abs(summed - result[total]) > MAX_SUM_ERROR * abs(result[total]):
            raise BudgetError(f"budget result: the rows of {table} add up to {summed:.6g}, the total is "
                              f"{result[total]:.6g}")


def format_table(result):
    """The budget as a Markdown table: block, uW, fJ/bit, one row a block and the total last."""
    _check_result(result)
    lines = ["| block | uW | fJ/bit |", "|---|---:|---:|"]
    for key in result["rows"]:
        lines.append(f"| {result['labels'][key]} | {result['uw'][key]:.1f} | {result['fj_per_bit'][key]:.2f} |")
    lines.append(f"| total | {result['total_uw']:.1f} | {result['total_fj_per_bit']:.2f} |")
    return "\n".join(lines) + "\n"


def write_report(folder, env, result, details):
    folder = Path(folder)
    (folder / "budget_table.md").write_text(format_table(result))
    start, stop = result["window_s"]
    lines = [f"budget at {env['corner']}: vdd {env['vdd']:g} V, {env['gbps']:g} Gb/s, wscale {env['wscale']:g}",
             f"header {env['header']}", f"netlist {env['netlist']}", f"codes {json.dumps(result['codes'])}",
             f"blocks run: largest step {result['step_s'] * 1e12:g} ps, {'KLU' if result['klu'] else 'the default'} "
             f"solver; window {start * 1e9:.3f} to {stop * 1e9:.3f} ns; bus line changes "
             f"{result['bus_toggle_share']:.3f} a word",
             f"ngspice CPU {result['cpu_s']:.0f} s, wall {result['wall_s']:.0f} s; runs: "
             + ", ".join(f"{n} {s}" for n, s in result["runs"].items()), "", *details, "",
             "instances (blocks run), uW:"]
    lines += [f"  {inst} {value:.3f}" for inst, value in result["instances_uw"].items()]
    lines += ["", format_table(result)]
    (folder / "budget_details.txt").write_text("\n".join(lines) + "\n")
    (folder / "budget.json").write_text(json.dumps(result, indent=1, default=float) + "\n")


# ---------------------------------------------------------------------------------------------- outside sign-off

def main(argv=None):
    """A run outside sign-off: the corner's header and the leaf netlists made as scripts/make_model_params.py makes
    them, then run() into --dir; prints the table and the total."""
    import argparse
    ap = argparse.ArgumentParser(description="the slice's power budget, block by block, at the lane's activity")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--codes", required=True, help='the lane\'s codes as JSON, e.g. \'{"cs": 7, "alpha": 48, '
                                                   '"pii": 5, "pia": 8, "dlev": 81, "dlev_neg": 0}\'')
    ap.add_argument("--dir", required=True)
    ap.add_argument("--jobs", type=int, default=None,
                    help=f"ngspice processes at once (default {signoff_env.share(JOBS_SHARE)}: an eighth of the cores)")
    ap.add_argument("--step", type=float, default=None, help=f"largest step of the blocks run, s (default {STEP:g})")
    ap.add_argument("--no-klu", action="store_true", help="the default solver for the blocks run")
    args = ap.parse_args(argv)
    try:
        try:
            codes = json.loads(args.codes)
        except json.JSONDecodeError as error:
            raise BudgetError(f"--codes: not JSON: {error}") from None
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        maker = _load("stabaud_budget_make_params", ROOT / "scripts" / "make_model_params.py")
        try:
            entry = maker.corner_entry(args.corner)
            header = maker.write_header(folder, entry)
            net, _ = maker.write_netlist(folder)
        except SystemExit as error:
            raise BudgetError(str(error)) from None
        env = {"header": header, "netlist": net, "dir": folder, "corner": args.corner, "vdd": entry["vdd"],
               "temp": entry["temp"], "process": entry["process"], "gbps": entry["params"]["gbps"],
               "wscale": entry["params"]["wscale"]}
        result = run(env, folder, codes, jobs=args.jobs, step=args.step, klu=False if args.no_klu else None)
    except BudgetError as error:
        print(f"budget: failed: {error}", file=sys.stderr)
        return 1
    print(format_table(result), end="")
    print(f"total {result['pj_per_bit']:.4f} pJ/bit at {result['gbps']:g} Gb/s; ngspice CPU {result['cpu_s']:.0f} s; "
          f"details in {folder / 'budget_details.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
