"""The data latch's input offset from device mismatch, on fixed seeds: one dt_latch a seed in one deck.

ASAP7 has no mismatch models, so the mismatch is drawn here. Each seed's latch is a copy of the dt_latch subckt
named dt_latch_s<seed>, with `delvtrand=V` on every device line; the V of the devices are drawn with
numpy.random.default_rng(seed), one normal draw a device in the order of the netlist's device lines, each of
sigma sigvt_fin / sqrt(nfin) with nfin read from that device's line (the corner parameter sigvt_fin is the
1-sigma threshold offset of a one-fin device; Stabaud specification's corners).

    devices(netlist_text) -> [(name, nfin)] of dt_latch's device lines, in order
    draws(devs, seed, sigvt_fin) -> {device name: delvtrand V}
    seeded_subckt(netlist_text, seed, sigvt_fin) -> (subckt text named dt_latch_s<seed>, draws)
    common_mode_deck(header, netlist, ctle), read_common_mode(log) -> the CTLE's output common mode, V
    load_deck(header, netlist, ctle, vcm), read_loads(log) -> the CTLE output's resistance and capacitance and
        a latch input's capacitance
    offset_deck(...) -> the text of one search round's deck: the latches of the round, each with its own clock
    decisions(wave, names, vdd, period, probes) -> {latch: [True, False or None (undecided) a probe cycle]}
    flip(inputs, decisions) -> the input where the decision flips, V
    worst(offsets) -> (seed, signed offset) of the largest magnitude; sigma(values) -> 1-sigma (n - 1)
    measure(...) -> Result: the offset of every seed, the check latches' figures, the reference latches' flips,
        the loads, the runs made
    timing_deck(...), clock_to_q(...), energy(...), measure_timing(...) -> a plain latch's clock to q at +-TIMING_X
        and its energy a decision from its own supply

The deck (one a search round; every latch is in it):
- supply vdd rising from 0 in 20 ps (the transient starts from zero, uic; the latch resets its nodes every
  cycle, so nothing of the start outlives the warm-up cycle);
- each latch its own clock pair (clk_n, clkb_n: gbps/4 GHz square waves from 0 to vdd through CLOCK_R, clkb
  falling as clk rises, linear edges of CLOCK_EDGE, 0 to 100 %: 15 ps 20-80 %, the edge that clkbuf is to give
  its latch pins, Stabaud blocks and ports), with a cw_route load on each pin, so that many heavy latches don't
  slow one clock; an unloaded copy of clk (node clk) times the cycles;
- refp = refn = the CTLE's output common mode (an ideal source: in the slice the DAC outputs carry 10 pF each);
- each latch its own input, inp = vcm + x/2 and inn = vcm - x/2, each through the CTLE's output resistance as
  the load run measures it at the corner (r_ctle: the real part of the CTLE output's admittance at LOAD_FREQ,
  rx_term and circuits/ctle.spice); on each pin the capacitance of the slicer input as one latch sees it in the slice:
  its route load (10 cw_route), the CTLE output's own capacitance and the input capacitance of the other eight
  latches in reset (both measured at the corner by the load run, node_load), so that the latch's kickback lands
  on about the node it lands on in the slice; x changes in the reset phase, KICK_LEAD periods before each
  sampling edge, with a 5 ps ramp;
- q loaded as in the slice by 2 cw_route and SELECTOR_LOAD (dfe_sel's h or l input, an estimate), qb by cw_route.
- check latches (checks=True): three plain dt_latch (no mismatch) with refp - refn at 0, +REF_CHECK and
  -REF_CHECK: the systematic offset and the threshold's gain (the step of the threshold for a step of refp - refn;
  1 where the reference pair matches the data pair).
- reference latches (measure's references: {name: (refp V, refn V)}): plain dt_latch with refp and refn at the
  given voltages (ideal sources: the DAC's two outputs at a code, python/stabaud/blockruns.py's threshold table),
  each searched for the input x at which it flips; its round 0 spans 0 to refp - refn and REF_SPAN beyond both.

Search: in round 0 every latch is probed at PROBES inputs from -SPAN to +SPAN (a reference latch from
min(0, refp - refn) - REF_SPAN to max(0, refp - refn) + REF_SPAN), one a cycle after a warm-up
cycle, rising (a staircase ramp); in each later round at PROBES inputs that split its bracket (the highest input
decided 0, the lowest decided 1, over all rounds so far) in PROBES + 1 equal steps, rising. The decision of a
cycle is q READ periods after clk's rising mid-supply crossing; q between 25 % and 75 % of vdd is an undecided
probe (a probe next to the flip, still regenerating): it is left out of the record, which brackets the flip
from the decided probes. After ROUNDS rounds the offset is the midpoint of the last bracket (the flip
interpolated between the two cycles): at the defaults the bracket is 2 SPAN / (PROBES - 1) / (PROBES + 1)^2
wide, 0.34 mV (resolution()). A latch with an undecided probe whose bracket is wider than that gets up to
EXTRA_ROUNDS further rounds of its own (a deck of those latches alone), at PROBES inputs across its bracket. A
latch that decides both ways over a zone of up to ZONE_MAX (its threshold blurred by the previous cycle's
state) gets the bracket around that zone. Each run ends END_ROOM periods after its last decision is read.

Timing (measure_timing, the offset bench's costs): one plain dt_latch with the same source, loads and clock,
its input alternating +TIMING_X and -TIMING_X a cycle so that q rises and falls in turn; clock to q from clk's
rising mid-supply crossing at the latch pin to q's, the worst of each direction; the energy a decision from its
own supply's charge over whole cycles (its clock pins and inputs not counted).

Sign: the offset is the input x = inp - inn at which q flips from 0 to 1 with refp = refn. A positive offset means
that the latch needs inp above inn by that much to give q = 1. The model (model/dt_latch_m.sv) decides
q = 1 where x > (refp - refn) + latch_offset, so a measured offset goes into the model's latch_offset unchanged.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stabaud import ngspice
from stabaud.measure import crossings as rising_crossings

LATCH = "dt_latch"
PORTS = ("inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss")
SPAN = 0.32            # V, round 0 probes x from -SPAN to +SPAN (each input 0.16 V either side of vcm: inside
                       # the supply at every corner)
PROBES = 12            # probe cycles a round
ROUNDS = 3
WARMUP = 1             # cycles before the probes
CLOCK_DELAY = 200e-12  # s, the bench clock's first rising edge starts here (the first stage precharged)
KICK_LEAD = 0.35       # the input moves this share of a period before each sampling edge (clk low)
INPUT_RAMP = 5e-12     # s
READ = 0.45            # the decision is read this share of a period after clk's rising crossing
END_ROOM = 0.15        # the run ends this share of a period after its last decision is read (clk falls at 0.5)
UNDECIDED = (0.25, 0.75)   # q between these shares of vdd: undecided
EXTRA_ROUNDS = 2       # further rounds at most for a latch whose undecided probes left its bracket wide
ZONE_MAX = 2e-3        # V, the widest zone of mixed decisions that flip_bracket accepts
CLOCK_EDGE = 25e-12    # s, linear 0-100 % edge of each latch's clocks: 15 ps 20-80 %, clkbuf's target edge
CLOCK_R = 50           # ohm, each clock source's resistance
SOURCE_LOAD = "10*cw_route*wscale*cscale"   # the slice's route load on slp (ctle and nine latches)
OTHER_LATCHES = 8      # the other latches on the slicer input, whose input capacitance each latch's pin carries
LOAD_FREQ = 8e9        # Hz, where the load run reads the capacitances (the baud rate's half)
# F at cscale, dfe_sel's h input as a capacitor: an estimate, not simulated (the diffusions of its two 6 + 6-fin
# transmission gates and, through the one that conducts, the d net: the retiming latch's 9-fin input, a demux2
# input, 2 cw_route). q sits behind the SR stage's output inverter, away from the nodes that decide.
SELECTOR_LOAD = 2e-15
REF_CHECK = 0.1        # V, refp - refn of the two threshold-gain check latches
# V, round 0 of a reference latch spans 0 to refp - refn and this beyond both, so that a threshold whose gain is
# off 1 still lies inside it (the latch before the one of circuits/dt_latch.sch flipped below 144 mV at 224 mV of
# refp - refn, at tt, 2026-12-22)
REF_SPAN = 0.08
TIMING_X = 0.01        # V, the input of the timing deck, + and - in turn
TIMING_WARMUP = 2      # cycles of the timing deck before the ones measured
TIMING_CYCLES = 8      # cycles measured (four rising and four falling decisions)
TIMING_STEP = 1e-12    # s, the timing deck's largest step (default solver)
# s, the largest time step, with ngspice's KLU solver. At ss on the committed latch (a run outside sign-off, 2026-12-19) 2 ps with
# KLU gave every one of the 30 seeds' offsets and the check latches' figures the same as 1 ps with the default
# solver (the same brackets, 0.34 mV wide), in 134 s of CPU against 398 s. A round whose KLU run fails is made
# again at FALLBACK_STEP with the default solver (Result.reruns says so).
STEP = 2e-12
KLU = True
FALLBACK_STEP = 1e-12
DONE = "latch_offset_run_finished"
CHECKS = ("nominal", "ref_plus", "ref_minus")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LatchOffsetError(RuntimeError):
    """A latch offset run that failed, or an offset that can't be found from it."""


# ---------------------------------------------------------------------------------------------- netlist

def subckt_lines(netlist_text, name=LATCH):
    """(ports, body lines) of `.subckt name` in the netlist text; continuation lines joined."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise LatchOffsetError(f"the netlist holds two .subckt {name}")
            start = i
    if start is None:
        raise LatchOffsetError(f"the netlist holds no .subckt {name}")
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, body
        if words and words[0].lower() == ".subckt":
            break
        body.append(line)
    raise LatchOffsetError(f".subckt {name} has no .ends")


def devices(netlist_text, name=LATCH):
    """[(device name, nfin)] of the subckt's device lines (ASAP7 devices: names starting with N), in order.
    Raises for a device with no nfin or with a delvtrand of its own, or a subcircuit or MOSFET instance inside
    (its devices would get no draw)."""
    _, body = subckt_lines(netlist_text, name)
    out = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0][0].lower()
        if first in ("x", "m"):
            raise LatchOffsetError(f"{name}: instance {words[0]} inside: only ASAP7 device lines (N...) get a "
                                   "mismatch draw here")
        if first != "n":
            continue
        if re.search(r"(?i)\bdelvtrand\s*=", line):
            raise LatchOffsetError(f"{name}: device {words[0]} already sets delvtrand")
        match = re.search(r"(?i)\bnfin\s*=\s*'?\s*(\d+)\s*'?(?=\s|$)", line)
        if not match or int(match[1]) < 1:
            raise LatchOffsetError(f"{name}: device {words[0]} gives no whole nfin")
        out.append((words[0], int(match[1])))
    if not out:
        raise LatchOffsetError(f"{name}: no device lines")
    names = [n.lower() for n, _ in out]
    if len(set(names)) != len(names):
        raise LatchOffsetError(f"{name}: two devices share a name")
    return out


def draws(devs, seed, sigvt_fin):
    """{device: delvtrand V}: numpy's default_rng(seed), one standard normal a device in order, times
    sigvt_fin / sqrt(nfin)."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise LatchOffsetError(f"seed {seed!r}: a whole number from 0")
    sigvt_fin = float(sigvt_fin)
    if not (math.isfinite(sigvt_fin) and 0 <= sigvt_fin < 0.2):
        raise LatchOffsetError(f"sigvt_fin {sigvt_fin!r} V: out of range")
    rng = np.random.default_rng(int(seed))
    z = rng.standard_normal(len(devs))
    return {dev: float(zk * sigvt_fin / math.sqrt(nfin)) for (dev, nfin), zk in zip(devs, z)}


def seeded_name(seed):
    return f"{LATCH}_s{seed}"


def seeded_subckt(netlist_text, seed, sigvt_fin, name=LATCH):
    """The dt_latch subckt copied as dt_latch_s<seed> with `delvtrand=V` on each device line; (text, draws)."""
    ports, body = subckt_lines(netlist_text, name)
    values = draws(devices(netlist_text, name), seed, sigvt_fin)
    out = [f"* {name} with the mismatch of seed {seed} (delvtrand drawn from sigvt_fin {sigvt_fin:g} V / sqrt(nfin))",
           f".subckt {seeded_name(seed)} " + " ".join(ports)]
    for line in body:
        words = line.split()
        if words and words[0] in values:
            line = f"{line.rstrip()} delvtrand={values[words[0]]:.6e}"
        out.append(line)
    out.append(f".ends {seeded_name(seed)}")
    return "\n".join(out) + "\n", values


def check_ports(ports):
    """The latch's ports must be PORTS (any order); returns them lower-cased in the subckt's order."""
    low = [p.lower() for p in ports or []]
    if sorted(low) != sorted(PORTS):
        raise LatchOffsetError(f"{LATCH} ports {ports} are not {' '.join(PORTS)}")
    return low


def header_param(text, name):
    """A .param of the header (the last definition wins, as in ngspice); None when it has none."""
    found = None
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for key, value in re.findall(rf"(\w+)\s*=\s*({_NUM})", line):
                if key.lower() == name.lower():
                    found = float(value)
    return found


# ---------------------------------------------------------------------------------------------- common mode

def common_mode_deck(header, netlist, ctle):
    """An operating point of rx_term and circuits/ctle.spice at the corner, its pads left to rx_term's
    divider (no transmitter: the pads' common mode is rx_term's), Cs at code 0 (the Cs bank blocks DC, so the
    code does not move the common mode); prints ctle_cm, the mean of the CTLE's two outputs."""
    return "\n".join([
        "* latch offset: the CTLE's output common mode (operating point of rx_term and ctle)",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{ctle}"',
        "vsup vdd 0 {vdd}",
        "xterm pad_p pad_n vdd 0 rx_term",
        "xctle pad_p pad_n slp sln cs0 cs1 cs2 cs3 vdd 0 ctle",
        *[f"vcs{k} cs{k} 0 0" for k in range(4)],
        ".control", "op", "let ctle_cm = (v(slp) + v(sln)) / 2", "print ctle_cm", f"echo {DONE}", ".endc", ".end",
    ]) + "\n"


def read_common_mode(log, vdd):
    """ctle_cm from the common-mode run's log, V; raises when it is missing or outside 0.2 to 0.8 vdd."""
    found = re.findall(rf"(?m)^\s*ctle_cm\s*=\s*({_NUM})\s*$", log)
    if len(found) != 1 or DONE not in log:
        raise LatchOffsetError("the common-mode run's log prints no single ctle_cm")
    cm = float(found[0])
    if not 0.2 * vdd < cm < 0.8 * vdd:
        raise LatchOffsetError(f"the CTLE's output common mode {cm:.4f} V lies outside 0.2 to 0.8 vdd")
    return cm


def load_deck(header, netlist, ctle, vcm):
    """One AC run at LOAD_FREQ: the admittance of the CTLE's output slp (a 1 A AC current into it, rx_term and
    ctle at the corner, Cs at code 0) as a capacitance c_ctle and a resistance r_ctle in parallel, and the input
    capacitance of one dt_latch pin (inp, an AC source on it at vcm) with clk low (reset) and with clk high
    (evaluation, static). Prints c_ctle, c_in_low, c_in_high in farads and r_ctle in ohms."""
    w = f"{2 * math.pi * LOAD_FREQ:.9g}"
    return "\n".join([
        "* latch offset: the slicer input's capacitance (the CTLE output's own, and a latch input's)",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{ctle}"',
        "vsup vdd 0 {vdd}", f"vref ref 0 {_num(vcm)}",
        "xterm pad_p pad_n vdd 0 rx_term",
        "xctle pad_p pad_n slp sln cs0 cs1 cs2 cs3 vdd 0 ctle",
        *[f"vcs{k} cs{k} 0 0" for k in range(4)],
        "iac 0 slp dc 0 ac 1",
        f"vil il 0 dc {_num(vcm)} ac 1", "xll il ref ref ref 0 vdd ql qbl vdd 0 dt_latch",
        f"vih ih 0 dc {_num(vcm)} ac 1", "xlh ih ref ref ref vdd 0 qh qbh vdd 0 dt_latch",
        ".control", f"ac lin 1 {LOAD_FREQ:.6g} {LOAD_FREQ:.6g}",
        f"let c_ctle = imag(1 / v(slp)) / {w}",
        "let r_ctle = 1 / real(1 / v(slp))",
        f"let c_in_low = imag(-i(vil)) / {w}",
        f"let c_in_high = imag(-i(vih)) / {w}",
        "print c_ctle", "print r_ctle", "print c_in_low", "print c_in_high", f"echo {DONE}", ".endc", ".end",
    ]) + "\n"


def read_loads(log):
    """{c_ctle, c_in_low, c_in_high} in farads (each between 0.01 and 500 fF) and r_ctle in ohms (between 10 ohm
    and 100 kohm) from the load run's log."""
    out = {}
    for name in ("c_ctle", "r_ctle", "c_in_low", "c_in_high"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*({_NUM})\s*$", log)
        if len(found) != 1:
            raise LatchOffsetError(f"the load run's log prints no single {name}")
        out[name] = float(found[0])
        if name == "r_ctle":
            if not 10 < out[name] < 1e5:
                raise LatchOffsetError(f"r_ctle {out[name]:.4g} ohm: not the CTLE's output resistance")
        elif not 1e-17 < out[name] < 5e-13:
            raise LatchOffsetError(f"{name} {out[name]:.4g} F: not a capacitance of this circuit")
    if DONE not in log:
        raise LatchOffsetError("the load run's log has no end of run")
    return out


def node_load(loads):
    """The capacitance added on each latch input pin, F: the CTLE output's own and the other latches' inputs in
    reset (c_in_low). The evaluation state has no static operating point that stands for it: a latch whose pairs
    turn off once its tail capacitors have charged (dt_latch) keeps them on in a static point with the clock high,
    so c_in_high is printed, not used; the reset state's is the smaller (a lower bound on the load, so that the
    kickback measured here is not smaller than the slice's)."""
    return loads["c_ctle"] + OTHER_LATCHES * loads["c_in_low"]


# ---------------------------------------------------------------------------------------------- the deck

def _num(x):
    return f"{x:.9g}"


def cycle_edges(period, count):
    """Nominal rising mid-supply crossings of clk: the clock's edge starts at CLOCK_DELAY + k period."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + period * np.arange(count)


def resolution(span=SPAN, probes=PROBES, rounds=ROUNDS):
    """The bracket's width after the rounds of the search, V: 2 span / (probes - 1) / (probes + 1)^(rounds - 1)."""
    return 2 * span / (probes - 1) / (probes + 1) ** (rounds - 1)


def clock_lines(tag, clk, clkb, gbps, load=True):
    """A latch's own clock pair: clk rising at CLOCK_DELAY, clkb its complement, gbps/4 GHz, 0 to vdd, linear
    CLOCK_EDGE edges, each through CLOCK_R; with load, a cw_route on each pin."""
    period = 4e-9 / gbps
    width = period / 2 - CLOCK_EDGE
    if width <= 0:
        raise LatchOffsetError(f"clock period {period:.4g} s too short for {CLOCK_EDGE:.3g} s edges")
    lines = []
    for node, v1, v2 in ((clk, "0", "{vdd}"), (clkb, "{vdd}", "0")):
        lines += [f"vck_{node} cks_{node} 0 PULSE({v1} {v2} {_num(CLOCK_DELAY)} {_num(CLOCK_EDGE)} "
                  f"{_num(CLOCK_EDGE)} {_num(width)} {_num(period)})",
                  f"rck_{node} cks_{node} {node} {CLOCK_R}"]
        if load:
            lines.append(f"cw_{node} {node} 0 'cw_route*wscale*cscale'")
    return lines


def _check_r(r_source):
    r = float(r_source)
    if not (math.isfinite(r) and 10 < r < 1e5):
        raise LatchOffsetError(f"source resistance {r_source!r} ohm: out of range")
    return r


def latch_lines(name, cell, ports, x, period, vcm, r_source, pin_load, rp, rn, clk, clkb):
    """One latch with its input sources (inp = vcm + x/2, inn = vcm - x/2, x[k] in cycle k) through r_source,
    its pin loads and its q and qb loads."""
    nodes = {"inp": f"ip_{name}", "inn": f"in_{name}", "refp": rp, "refn": rn, "clk": clk, "clkb": clkb,
             "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vdd", "vss": "vss"}
    return [
        f"vsp_{name} sp_{name} 0 {input_pwl(x, period, vcm, +1)}",
        f"vsn_{name} sn_{name} 0 {input_pwl(x, period, vcm, -1)}",
        f"rsp_{name} sp_{name} ip_{name} {_num(r_source)}",
        f"rsn_{name} sn_{name} in_{name} {_num(r_source)}",
        f"cip_{name} ip_{name} 0 '{SOURCE_LOAD} + {pin_load:.6g}'",
        f"cin_{name} in_{name} 0 '{SOURCE_LOAD} + {pin_load:.6g}'",
        f"x_{name} " + " ".join(nodes[p] for p in ports) + f" {cell}",
        f"cq_{name} q_{name} 0 '2*cw_route*wscale*cscale + {SELECTOR_LOAD:.4g}*cscale'",
        f"cqb_{name} qb_{name} 0 'cw_route*wscale*cscale'",
    ]


def input_pwl(values, period, vcm, sign):
    """PWL text of vcm + sign x/2, x = values[k] during cycle k (the warm-up cycles take values[0])."""
    edges = cycle_edges(period, len(values))
    points = [(0.0, vcm + sign * values[0] / 2)]
    for k in range(1, len(values)):
        t = edges[k] - KICK_LEAD * period
        points.append((t, vcm + sign * values[k - 1] / 2))
        points.append((t + INPUT_RAMP, vcm + sign * values[k] / 2))
    return "PWL(" + " ".join(f"{_num(t)} {_num(v)}" for t, v in points) + ")"


def latch_names(seeds, checks, references=None):
    return [f"s{s}" for s in seeds] + (list(CHECKS) if checks else []) + list(references or {})


def check_references(references):
    """{name: (refp V, refn V)} of the reference latches, each name letters, digits and _ from a letter, neither
    s<digits> (a seed's) nor a check latch's, each voltage finite and within 0 to 1 V; raises otherwise."""
    out = {}
    for name, pair in (references or {}).items():
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or \
                re.fullmatch(r"s\d+", name) or name in CHECKS:
            raise LatchOffsetError(f"reference latch name {name!r}: lower-case letters, digits and _, not a seed's "
                                   f"(s<seed>) or a check latch's")
        try:
            refp, refn = (float(v) for v in pair)
        except (TypeError, ValueError):
            raise LatchOffsetError(f"reference latch {name}: (refp, refn) in volts, got {pair!r}") from None
        if not all(math.isfinite(v) and 0 <= v <= 1 for v in (refp, refn)):
            raise LatchOffsetError(f"reference latch {name}: refp {refp!r} V, refn {refn!r} V: not within 0 to 1 V")
        out[name] = (refp, refn)
    return out


def offset_deck(header, netlist, subckts, names, ports, vdd, gbps, vcm, probes, wrdata, r_source, title="",
                pin_load=0.0, step=None, klu=None, references=None):
    """One search round of the latches `names` (s<seed>: dt_latch_s<seed>, its subckt text among subckts; a name
    of CHECKS: a plain dt_latch with its reference difference; a name of references: a plain dt_latch with refp
    and refn at its two voltages), each with its own input and clock pair; probes: {latch name: [x of each probe
    cycle]}. r_source: ohm from each input source to its pin (the CTLE's output resistance); pin_load: F on each
    input pin besides SOURCE_LOAD (node_load). Writes time, v(clk) and every latch's q to the file wrdata
    (relative to the run's folder). step, klu: the largest time step and the solver (default STEP and KLU)."""
    step = STEP if step is None else step
    klu = KLU if klu is None else klu
    ports = check_ports(ports)
    r_source = _check_r(r_source)
    period = 4e-9 / gbps
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise LatchOffsetError(f"latches {names}: at least one, none twice")
    counts = {len(probes.get(n, ())) for n in names}
    if len(counts) != 1 or 0 in counts:
        raise LatchOffsetError("every latch needs the same number of probes, at least one")
    cycles = WARMUP + counts.pop()
    stop = cycle_edges(period, cycles)[-1] + (READ + END_ROOM) * period
    refs = {"nominal": (vcm, vcm), "ref_plus": (vcm + REF_CHECK / 2, vcm - REF_CHECK / 2),
            "ref_minus": (vcm - REF_CHECK / 2, vcm + REF_CHECK / 2), **check_references(references)}
    lines = [f"* latch offset{': ' + title if title else ''}",
             f'.include "{header}"', f'.include "{netlist}"', *subckts,
             f"vsup vdd 0 PWL(0 0 20p {{vdd}})", "vss vss 0 0",
             f"vref ref 0 {_num(vcm)}",
             "* the cycles' timing: an unloaded copy of the latches' clock",
             *clock_lines("ref", "clk", "clkb", gbps, load=False)]
    for name in names:
        x = [probes[name][0]] * WARMUP + list(probes[name])
        if name in refs:
            rp, rn = f"rp_{name}", f"rn_{name}"
            lines += [f"v{rp} {rp} 0 {_num(refs[name][0])}", f"v{rn} {rn} 0 {_num(refs[name][1])}"]
            cell = LATCH
        elif name.startswith("s") and name[1:].isdigit():
            rp = rn = "ref"
            cell = seeded_name(name[1:])
        else:
            raise LatchOffsetError(f"latch name {name!r}: s<seed>, one of {', '.join(CHECKS)} or a reference latch")
        lines += clock_lines(name, f"ck_{name}", f"ckb_{name}", gbps)
        lines += latch_lines(name, cell, ports, x, period, vcm, r_source, pin_load, rp, rn, f"ck_{name}",
                             f"ckb_{name}")
    vectors = ["v(clk)"] + [f"v(q_{n})" for n in names]
    lines += [*([".options klu"] if klu else []), ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", f"tran {_num(step)} {_num(stop)} uic", f"wrdata {wrdata} {' '.join(vectors)}",
              f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- reading

def decisions(wave, names, vdd, period, count):
    """{latch: [decision of each probe cycle]} from a run's waveforms (wave: {"time", "v(clk)", "v(q_<n>)"}):
    the q of each cycle READ periods after clk's rising mid-supply crossing, the warm-up cycles left out: True
    (q above UNDECIDED[1] vdd), False (below UNDECIDED[0] vdd) or None (between: undecided). Raises when clk has
    too few crossings, the run ends before the last read, or a wave is missing or not finite."""
    t = np.asarray(wave["time"], float)
    clk = np.asarray(wave["v(clk)"], float)
    if t.size < 10 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(clk))):
        raise LatchOffsetError("the run's waveforms are empty or not finite")
    index = np.nonzero((clk[:-1] < vdd / 2) & (clk[1:] >= vdd / 2))[0]
    edges = t[index] + (vdd / 2 - clk[index]) * (t[index + 1] - t[index]) / (clk[index + 1] - clk[index])
    need = WARMUP + count
    if edges.size < need:
        raise LatchOffsetError(f"clk crosses mid-supply {edges.size} times, {need} cycles expected")
    reads = edges[WARMUP:need] + READ * period
    if reads[-1] > t[-1]:
        raise LatchOffsetError("the run ends before the last decision is read")
    out = {}
    for name in names:
        key = f"v(q_{name})"
        if key not in wave:
            raise LatchOffsetError(f"latch {name}: no q in the run's waveforms")
        q = np.asarray(wave[key], float)
        if q.shape != t.shape or not np.all(np.isfinite(q)):
            raise LatchOffsetError(f"latch {name}: q is not finite or not one value a time point")
        levels = np.interp(reads, t, q) / vdd
        out[name] = [True if v >= UNDECIDED[1] else False if v <= UNDECIDED[0] else None for v in levels]
    return out


def flip_bracket(inputs, decided, zone_max=None):
    """(lo, hi): the highest probe input below which every probe decided 0 and the lowest above which every probe
    decided 1. Where the decisions are monotonic in the input these are the highest input decided 0 and the
    lowest decided 1. A latch near its threshold may decide both ways over a narrow zone (the previous cycle's
    state and kickback): a 1 at or below a 0 is accepted while that zone is at most zone_max (default ZONE_MAX)
    wide, and (lo, hi) then holds it. Raises when every probe decided alike, for a wider zone, when no probe
    lies below (or above) the zone, or on a garbled record."""
    zone_max = ZONE_MAX if zone_max is None else zone_max
    x = np.asarray(inputs, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.size != len(decided):
        raise LatchOffsetError("flip: one decision for each probe input, at least two")
    if not np.all(np.isfinite(x)):
        raise LatchOffsetError("flip: a probe input is NaN or infinite")
    for d in decided:
        if not isinstance(d, (bool, np.bool_)):
            raise LatchOffsetError(f"flip: decision {d!r} is not a bool")
    d = np.asarray(decided, dtype=bool)
    if d.all():
        raise LatchOffsetError(f"flip: every probe from {x.min() * 1e3:+.2f} mV decided 1: the flip lies below")
    if not d.any():
        raise LatchOffsetError(f"flip: every probe up to {x.max() * 1e3:+.2f} mV decided 0: the flip lies above")
    top0, low1 = float(x[~d].max()), float(x[d].min())
    if top0 < low1:
        return top0, low1
    if top0 - low1 > zone_max:
        raise LatchOffsetError(f"flip: decisions not monotonic in the input: 1 at {low1 * 1e3:+.3f} mV, 0 at "
                               f"{top0 * 1e3:+.3f} mV, a zone wider than {zone_max * 1e3:g} mV")
    below = x[(~d) & (x < low1)]
    above = x[d & (x > top0)]
    if below.size == 0 or above.size == 0:
        raise LatchOffsetError(f"flip: the zone of mixed decisions ({low1 * 1e3:+.3f} to {top0 * 1e3:+.3f} mV) "
                               "reaches the end of the probes")
    return float(below.max()), float(above.min())


def mixed_zone(inputs, decided):
    """The width of the zone where the decisions are mixed (a 1 at or below a 0), V; 0 for a monotonic record."""
    x, d = np.asarray(inputs, float), np.asarray(decided, bool)
    if d.all() or not d.any():
        return 0.0
    return max(0.0, float(x[~d].max() - x[d].min()))


def flip(inputs, decided):
    """The input where the decision flips from 0 to 1: the midpoint of flip_bracket, V."""
    lo, hi = flip_bracket(inputs, decided)
    return (lo + hi) / 2


def worst(offsets):
    """(seed, signed offset) of the largest magnitude of {seed: offset}; raises on an empty or garbled set."""
    if not offsets:
        raise LatchOffsetError("worst: no offsets")
    best = None
    for seed, value in offsets.items():
        value = float(value)
        if not math.isfinite(value):
            raise LatchOffsetError(f"worst: the offset of seed {seed} is not finite")
        if best is None or abs(value) > abs(best[1]):
            best = (seed, value)
    return best


def next_probes(lo, hi, count=PROBES):
    """count inputs splitting (lo, hi) into count + 1 equal steps, rising."""
    if not hi > lo:
        raise LatchOffsetError(f"probes: empty bracket ({lo:.4g}, {hi:.4g})")
    return list(lo + (hi - lo) * np.arange(1, count + 1) / (count + 1))


# ---------------------------------------------------------------------------------------------- measure

@dataclass
class Result:
    offsets: dict                 # seed -> offset V (signed, see the module's note)
    brackets: dict                # seed -> (lo, hi) V
    zones: dict                   # seed -> width of its zone of mixed decisions, V (0: monotonic)
    draws: dict                   # seed -> {device: delvtrand V}
    vcm: float
    checks: dict = field(default_factory=dict)   # nominal offset V, threshold gain, their brackets
    runs: list = field(default_factory=list)     # names of the runs made
    reruns: list = field(default_factory=list)   # rounds made again with the default solver after KLU failed
    devices: list = field(default_factory=list)  # [(device, nfin)]
    loads: dict = field(default_factory=dict)    # c_ctle, r_ctle, c_in_low, c_in_high, pin_load (F, ohm)
    undecided: dict = field(default_factory=dict)  # latch name -> [(run, x V)] of its undecided probes
    extra: dict = field(default_factory=dict)    # run name -> [latch names] of the further rounds
    flips: dict = field(default_factory=dict)    # reference latch name -> its flip x V (inp - inn)
    flip_brackets: dict = field(default_factory=dict)   # reference latch name -> (lo, hi) V


def default_runner(folder):
    """A runner for measure(): ngspice.run of the deck in `folder` as NAME.cir, returning its log."""
    folder = Path(folder)

    def run(deck, name):
        try:
            return ngspice.run(deck, folder, name)
        except ngspice.NgspiceError as error:
            raise LatchOffsetError(str(error)) from None
    return run


def _run_klu(run, folder, name, make_deck, reruns):
    """Run make_deck() (KLU, STEP); when that fails, make_deck(FALLBACK_STEP, False) with the default solver
    (ngspice.klu_then_default), the rerun noted in reruns."""
    def once(step=None, klu=None):
        log = run(make_deck(step, klu) if step is not None else make_deck(), name)
        if DONE not in log:
            raise LatchOffsetError(f"{name}: the log has no end of run")
        return log
    if not KLU:
        return once()
    log, note = ngspice.klu_then_default(once, lambda error: once(FALLBACK_STEP, False), folder, name,
                                         LatchOffsetError, how=f"made again at {FALLBACK_STEP * 1e12:g} ps with "
                                                               "the default solver")
    reruns += [note] if note else []
    return log


def measure(header, netlist, folder, seeds, vdd, gbps, sigvt_fin, ctle, runner=None, checks=True, vcm=None,
            tag="latch_offset", rounds=ROUNDS, probes=PROBES, span=SPAN, references=None):
    """The offsets of the seeds' latches at the corner of `header` (and the flips of the reference latches,
    references: {name: (refp V, refn V)}, in Result.flips; seeds may then be empty), from rounds ngspice runs of
    one deck each
    (after the common-mode run, unless vcm is given, and the load run), and up to EXTRA_ROUNDS further runs for
    the latches whose undecided probes left their bracket wider than resolution(). netlist: the leaf netlists'
    file (dt_latch and, for the common mode and the CTLE's output, rx_term and ctle_stage); ctle:
    circuits/ctle.spice. runner(deck, name) -> log text runs a deck in folder (default: ngspice.run there); the
    deck writes name.txt there."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, ctle = (Path(p).resolve() for p in (header, netlist, ctle))
    run = runner or default_runner(folder)
    seeds = list(seeds)
    references = check_references(references)
    if (not seeds and not references) or len(set(seeds)) != len(seeds):
        raise LatchOffsetError(f"seeds {seeds}: at least one (or a reference latch), none twice")
    if rounds < 1 or probes < 2:
        raise LatchOffsetError("at least one round of at least two probes")
    from stabaud import netlist as netlist_mod   # the .include lines of sign-off's cells.spice, expanded
    try:
        text = netlist_mod.include_text(netlist)
    except netlist_mod.NetlistError as error:
        raise LatchOffsetError(str(error)) from None
    ports, _ = subckt_lines(text)
    ports = check_ports(ports)
    devs = devices(text)
    subckts, all_draws = [], {}
    for seed in seeds:
        body, values = seeded_subckt(text, seed, sigvt_fin)
        subckts.append(body)
        all_draws[seed] = values
    made = []
    if vcm is None:
        name = f"{tag}_cm"
        log = run(common_mode_deck(header, netlist, ctle), name)
        made.append(name)
        vcm = read_common_mode(log, vdd)
    name = f"{tag}_load"
    loads = read_loads(run(load_deck(header, netlist, ctle, vcm), name))
    made.append(name)
    pin_load = node_load(loads)
    names = latch_names(seeds, checks, references)
    reach = {n: sorted((0.0, references[n][0] - references[n][1])) for n in references}
    record = {n: ([], []) for n in names}
    undecided = {n: [] for n in names}
    reruns, extra = [], {}
    period = 4e-9 / gbps

    def one_round(name, asks, title):
        def deck(step=None, klu=None):
            return offset_deck(header, netlist, subckts, list(asks), ports, vdd, gbps, vcm, asks, f"{name}.txt",
                               loads["r_ctle"], title=title, pin_load=pin_load, step=step, klu=klu,
                               references={n: references[n] for n in asks if n in references})
        _run_klu(run, folder, name, deck, reruns)
        made.append(name)
        try:
            wave = ngspice.read_wrdata(folder / f"{name}.txt", ["time", "v(clk)"] + [f"v(q_{n})" for n in asks])
        except ngspice.NgspiceError as error:
            raise LatchOffsetError(str(error)) from None
        got = decisions(wave, list(asks), vdd, period, probes)
        for n in asks:
            for x, d in zip(asks[n], got[n]):
                if d is None:
                    undecided[n].append((name, float(x)))
                else:
                    record[n][0].append(float(x))
                    record[n][1].append(d)
            _bracket(n, record[n])           # every round's record must still give a bracket

    for rnd in range(rounds):
        if rnd == 0:
            asks = {n: list(np.linspace(reach[n][0] - REF_SPAN, reach[n][1] + REF_SPAN, probes)) if n in reach else
                    list(np.linspace(-span, span, probes)) for n in names}
        else:
            asks = {n: next_probes(*_bracket(n, record[n]), count=probes) for n in names}
        who = f"seeds {seeds[0]}..{seeds[-1]} ({len(seeds)})" if seeds else f"{len(references)} reference latches"
        one_round(f"{tag}_r{rnd}", asks, f"round {rnd}, {who}")
    target = resolution(span, probes, rounds) * (1 + 1e-6)
    for k in range(EXTRA_ROUNDS):
        redo = [n for n in names if undecided[n] and _width(_bracket(n, record[n])) > target]
        if not redo:
            break
        name = f"{tag}_x{k}"
        extra[name] = redo
        one_round(name, {n: next_probes(*_bracket(n, record[n]), count=probes) for n in redo},
                  f"further round {k} of {', '.join(redo)} (undecided probes)")
    brackets = {s: _bracket(f"s{s}", record[f"s{s}"]) for s in seeds}
    offsets = {s: (lo + hi) / 2 for s, (lo, hi) in brackets.items()}
    zones = {s: mixed_zone(*record[f"s{s}"]) for s in seeds}
    result = Result(offsets=offsets, brackets=brackets, zones=zones, draws=all_draws, vcm=vcm, runs=made,
                    reruns=reruns, devices=devs, loads=dict(loads, pin_load=pin_load),
                    undecided={n: v for n, v in undecided.items() if v}, extra=extra)
    for n in references:
        result.flip_brackets[n] = _bracket(n, record[n])
        result.flips[n] = sum(result.flip_brackets[n]) / 2
    if checks:
        flips = {n: sum(_bracket(n, record[n])) / 2 for n in CHECKS}
        result.checks = {"nominal": flips["nominal"], "ref_plus": flips["ref_plus"], "ref_minus": flips["ref_minus"],
                         "gain": threshold_gain(flips["ref_plus"], flips["ref_minus"])}
    return result


def _width(bracket):
    return bracket[1] - bracket[0]


def threshold_gain(flip_plus, flip_minus, ref=REF_CHECK):
    """The threshold's step for a step of refp - refn: (flip at +ref - flip at -ref) / (2 ref)."""
    values = [float(v) for v in (flip_plus, flip_minus, ref)]
    if not all(math.isfinite(v) for v in values) or not values[2] > 0:
        raise LatchOffsetError("threshold gain: flips and reference must be finite, the reference above 0")
    return (values[0] - values[1]) / (2 * values[2])


def _bracket(name, record):
    try:
        return flip_bracket(*record)
    except LatchOffsetError as error:
        who = f"seed {name[1:]}" if name.startswith("s") and name[1:].isdigit() else \
            f"check latch {name}" if name in CHECKS else f"reference latch {name}"
        raise LatchOffsetError(f"{who}: {error}") from None


def sigma(values):
    """Sample standard deviation (n - 1) of the values."""
    a = np.asarray(list(values), float)
    if a.size < 2:
        raise LatchOffsetError("sigma: at least two values")
    if not np.all(np.isfinite(a)):
        raise LatchOffsetError("sigma: a value is not finite")
    return float(np.std(a, ddof=1))


# ---------------------------------------------------------------------------------------------- timing

def timing_inputs(cycles=TIMING_CYCLES, warmup=TIMING_WARMUP, x=TIMING_X):
    """The timing deck's input a cycle: -x, +x, -x, ... over warm-up and measured cycles, so that q falls at -x
    and rises at +x in turn (with an even warmup the first measured decision falls, after a 1)."""
    return [x if k % 2 else -x for k in range(warmup + cycles)]


def timing_deck(header, netlist, ports, vdd, gbps, vcm, r_source, wrdata, pin_load=0.0, step=TIMING_STEP):
    """One plain dt_latch (x_t) as the offset deck holds a latch (its own clock pair, source, pin and q loads), its
    input timing_inputs() a cycle, on a supply of its own (vsup: the latch alone); writes time, v(ck_t), v(q_t)
    and i(vsup) to wrdata."""
    ports = check_ports(ports)
    r_source = _check_r(r_source)
    period = 4e-9 / gbps
    x = timing_inputs()
    # past the last decision's read and the end of the energy's last whole cycle (at the next input change)
    stop = cycle_edges(period, len(x))[-1] + max(READ + END_ROOM, 1 - KICK_LEAD + 0.05) * period
    lines = ["* latch timing: clock to q and energy a decision of a plain dt_latch",
             f'.include "{header}"', f'.include "{netlist}"',
             f"vsup vdd 0 PWL(0 0 20p {{vdd}})", "vss vss 0 0", f"vref ref 0 {_num(vcm)}",
             *clock_lines("t", "ck_t", "ckb_t", gbps),
             *latch_lines("t", LATCH, ports, x, period, vcm, r_source, pin_load, "ref", "ref", "ck_t", "ckb_t"),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran {_num(step)} {_num(stop)} uic", f"wrdata {wrdata} v(ck_t) v(q_t) i(vsup)", f"echo {DONE}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    """The times where v crosses level upward (rising) or downward, linearly interpolated (measure.crossings,
    on -v for the falling ones)."""
    return rising_crossings(t, v, level) if rising else rising_crossings(t, -np.asarray(v, float), -level)


def clock_to_q(t, clk, q, vdd, period, expect, warmup=TIMING_WARMUP):
    """[(rising, delay s)] of each measured cycle: from clk's rising mid-supply crossing to q's first mid-supply
    crossing after it, in the direction expect[k] (True: q rises) and within the cycle (before the next clk
    crossing, at most a period). The first `warmup` clk crossings are left out. Raises when q does not move as
    expected in a cycle, or clk has too few crossings."""
    t, clk, q = (np.asarray(a, float) for a in (t, clk, q))
    if t.size < 10 or clk.shape != t.shape or q.shape != t.shape or not (
            np.all(np.isfinite(t)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(q))):
        raise LatchOffsetError("clock to q: waveforms empty, not finite or of unequal lengths")
    edges = crossings(t, clk, vdd / 2, True)
    if edges.size < warmup + len(expect):
        raise LatchOffsetError(f"clock to q: clk crosses mid-supply {edges.size} times, {warmup + len(expect)} "
                               "cycles expected")
    out = []
    for k, up in enumerate(expect):
        start = edges[warmup + k]
        end = edges[warmup + k + 1] if warmup + k + 1 < edges.size else start + period
        if end > t[-1]:
            end = t[-1]
        moves = crossings(t, q, vdd / 2, bool(up))
        moves = moves[(moves > start) & (moves < end)]
        if moves.size == 0:
            raise LatchOffsetError(f"clock to q: q does not {'rise' if up else 'fall'} in measured cycle {k}")
        out.append((bool(up), float(moves[0] - start)))
    return out


def energy(t, i_supply, vdd, start, period, cycles):
    """The energy a cycle drawn from a supply of vdd volts, J: -vdd times the integral of i_supply (ngspice's
    current into the source's + node, negative while it delivers) over `cycles` whole periods from `start`.
    Raises when the window lies outside the run or the energy is not positive."""
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    if t.size < 10 or i.shape != t.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise LatchOffsetError("energy: waveforms empty, not finite or of unequal lengths")
    stop = start + cycles * period
    if cycles < 1 or start < t[0] or stop > t[-1]:
        raise LatchOffsetError("energy: the window of whole cycles lies outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    value = -vdd * np.trapezoid(np.interp(grid, t, i), grid) / cycles
    if not value > 0:
        raise LatchOffsetError(f"energy: {value:.4g} J a cycle, not drawn from the supply")
    return float(value)


def measure_timing(header, netlist, folder, vdd, gbps, vcm, r_source, pin_load, runner=None, tag="latch_timing"):
    """Clock to q of a plain dt_latch at +-TIMING_X (the worst rising and the worst falling delay, s, and every
    cycle's) and its energy a decision (J, its own supply over the measured cycles), from one run of
    timing_deck."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    run = runner or default_runner(folder)
    from stabaud import netlist as netlist_mod
    try:
        text = netlist_mod.include_text(netlist)
    except netlist_mod.NetlistError as error:
        raise LatchOffsetError(str(error)) from None
    ports, _ = subckt_lines(text)
    log = run(timing_deck(header, netlist, ports, vdd, gbps, vcm, r_source, f"{tag}.txt", pin_load), tag)
    if DONE not in log:
        raise LatchOffsetError(f"{tag}: the log has no end of run")
    try:
        wave = ngspice.read_wrdata(folder / f"{tag}.txt", ["time", "v(ck_t)", "v(q_t)", "i(vsup)"])
    except ngspice.NgspiceError as error:
        raise LatchOffsetError(str(error)) from None
    period = 4e-9 / gbps
    x = timing_inputs()
    expect = [v > 0 for v in x[TIMING_WARMUP:]]
    delays = clock_to_q(wave["time"], wave["v(ck_t)"], wave["v(q_t)"], vdd, period, expect)
    first = cycle_edges(period, TIMING_WARMUP + 1)[-1] - KICK_LEAD * period
    e = energy(wave["time"], wave["i(vsup)"], vdd, first, period, TIMING_CYCLES)
    return {"rise": max(d for up, d in delays if up), "fall": max(d for up, d in delays if not up),
            "delays": delays, "energy": e, "run": tag}
