"""The interpolator linearity bench's decks, runner and readings (benches/pi_lin.py runs them as its bench; the
block runs, python/stabaud/blockruns.py and python/stabaud/sigma_runs.py, build their interpolator and latch decks
on them, and python/stabaud/budget.py its interpolator runs).

Circuit of each deck: one pi_slice fed by the bench's quadrature clocks at gbps/4 GHz (0 to vdd square waves,
20 ps edges, through 50 ohm, Q a quarter period after I), its six code pins at DC levels through 1 kohm; out_p
and out_n each drive a clkbuf (ck0 and ck180), and each clkbuf drives five dt_latch clock pins, as in the
slice; every net between blocks carries cw_route for each block that it reaches, its driver included.

    pin_deck(header, netlist, period, ports): one dt_latch with its clock pins driven rail to rail in antiphase
    code_deck(code, header, netlist, period, ports=None, pins=None): the interpolator at one code, its buffers
        loaded by real latches (ports given: the check deck) or by the measured pin capacitances (pins given)
    code_state(code): every node of pi_slice's code path that holds state, at the levels that hold `code`
    code_state_ic(code, instance): the .ic line that starts an instance's code path at `code`
    run(name, text, work, slot=None): one ngspice run of a deck in folder work, its waveform file as an array
    pin_capacitance(data, vdd, period), delay_of(data, vdd, period), edges_of(data, vdd, period): the readings
    corner_params(header_text), netlist_text(path), subckt_ports(text, cell): the corner and the cells

Every function raises BenchError (or ValueError from python/stabaud/pi_measure.py) where a run or a reading fails.
"""
import re

import numpy as np

from stabaud import netlist, ngspice, pi_measure

CODES = 64
SETTLE_CYCLES = 2      # cycles before the measured ones (the interpolator resets its nodes every cycle)
MEASURE_CYCLES = 2     # cycles averaged
EDGE = 20e-12          # bench clock edges
R_SOURCE = 50          # bench clock source impedance, ohm
R_CODE = 1000          # code pin source resistance, ohm
LATCHES = 5            # latch clock pins on each buffer
CLK_ON_CK0 = (0, 1, 4)  # latches whose clk is ck0 (their clkb ck180); the others the other way round
DONE = "pi_lin_run_finished"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"interrupted due to error|unable to open|undefined parameter|too (few|many) parameters|"
                     r"no such vector")
STEP_PS = 1            # ps, the largest time step of every deck unless a code deck is given its own (step_ps)
LATCH_PORTS = {"inp", "inn", "refp", "refn", "clk", "clkb", "q", "qb", "vdd", "vss"}


class BenchError(Exception):
    pass


# pi_slice's code path (circuits/pi_slice.sch): a net of each code bit i, its name with {s} for the side and {i}
# for the bit, and whether it holds the bit's level (True) or its complement's. The two integrators' registers
# (sides a, b: master m, mb, mf; slave s, t on two rails; lines k, kb), the pins' sampler E and its copies one and
# two periods later (sides e, l, m: master m, mb, mf; slave s; k and kb), register A's input and the copy of its code.
DUAL_RAIL = (("m{s}{i}", True), ("mb{s}{i}", False), ("mf{s}{i}", True), ("s{s}{i}", False), ("t{s}{i}", True),
             ("k{s}{i}", True), ("k{s}{i}b", False))
ONE_RAIL = (("m{s}{i}", True), ("mb{s}{i}", False), ("mf{s}{i}", True), ("s{s}{i}", False), ("k{s}{i}", True),
            ("k{s}{i}b", False))
# The compare of the two copies, the compare one period later (the one-bit register q) and the load: at a held
# code every bit agrees (xe low), so eq, q and the load are high.
AGREED = (("eqy0", 1), ("eqy1", 1), ("eqb", 0), ("eq", 1), ("mq", 1), ("mbq", 0), ("mfq", 1), ("sq", 0), ("kq", 1),
          ("kqb", 0), ("ldb", 0), ("ld", 1))


def code_state(code):
    """(net of pi_slice, level 0 or 1) of every node of its code path that holds state, holding `code` (0..63).
    A new code reaches the integrators only after three samples of the pins agree, the newest a period old, so a
    deck whose code path starts from nothing runs another code for up to five periods; a deck starts it here
    instead."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BenchError(f"interpolator code {code!r}: expected 0 to {CODES - 1}")
    state = []
    for i in range(6):
        bit = (code >> i) & 1
        for sides, nodes in (("ab", DUAL_RAIL), ("elm", ONE_RAIL)):
            for side in sides:
                state += [(net.format(s=side, i=i), bit if true else 1 - bit) for net, true in nodes]
        state += [(f"xe{i}", 0), (f"da{i}", bit), (f"kc{i}", bit)]
    return state + list(AGREED)


def code_state_ic(code, instance):
    """The .ic line that starts pi_slice instance `instance`'s code path holding `code` (levels 0 and {vdd})."""
    return ".ic " + " ".join(f"v({instance}.{net})={'{vdd}' if level else 0}" for net, level in code_state(code))


def corner_params(header_text):
    """vdd and gbps from the header's .param lines (the last definition wins, as in ngspice)."""
    found = {}
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                found[name.lower()] = float(value)
    for name in ("vdd", "gbps"):
        if name not in found:
            raise BenchError(f"the header sets no .param {name}")
    return found["vdd"], found["gbps"]


def netlist_text(path):
    """The netlist's text with its .include lines expanded (signoff's SIGNOFF_NETLIST is a list of .include lines)."""
    try:
        return netlist.include_text(path)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


subckt_ports = netlist.subckt_ports


def _head(title, header, netlist):
    return [f"* pi_lin: {title}", f".include {header}", f".include {netlist}"]


def _control(stop, data, vectors, step_ps=STEP_PS):
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {step_ps:g}p {stop:.6e} uic",
        f"wrdata {data} {' '.join(vectors)}",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]


def _latch(n, ports, clk, clkb):
    nodes = {"inp": f"dp{n}", "inn": "dcm", "refp": "dcm", "refn": "dcm", "clk": clk, "clkb": clkb,
             "q": f"q{n}", "qb": f"qb{n}", "vdd": "vdd", "vss": "vss"}
    return [
        f"x_l{n} " + " ".join(nodes[p.lower()] for p in ports) + " dt_latch",
        f"v_d{n} dp{n} dcm {0.01 if n % 2 == 0 else -0.01}",
        f"cq{n} q{n} 0 'cw_route*wscale*cscale'",
        f"cqb{n} qb{n} 0 'cw_route*wscale*cscale'",
    ]


def pin_deck(header, netlist, period, ports):
    """One dt_latch, its clk and clkb driven rail to rail in antiphase, for the charge over the swing."""
    high = period / 2 - EDGE
    lines = _head("dt_latch clock pin capacitance", header, netlist) + [
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm dcm 0 '0.5*vdd/0.7'",
        f"vk ck0 0 pulse(0 {{vdd}} {period / 4:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
        f"vkb ck180 0 pulse({{vdd}} 0 {period / 4:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
    ] + _latch(0, ports, "ck0", "ck180")
    return "\n".join(lines + _control(4.25 * period, "pins.txt", ["i(vk)", "i(vkb)"])) + "\n"


def code_deck(code, header, netlist, period, ports=None, pins=None, step_ps=STEP_PS):
    """The interpolator at one code; loads: real latches (ports given) or pin capacitances (pins given); step_ps:
    the transient's largest step, ps."""
    bits = [(code >> i) & 1 for i in range(6)]
    quarter = period / 4
    high = period / 2 - EDGE
    title = f"pi_slice at code {code}, " + ("real dt_latch loads" if ports else "dt_latch pins as capacitors")
    lines = _head(title, header, netlist) + [
        # The supplies ramp up from 0 at the start (transient from zero, uic): the interpolator resets its
        # nodes every cycle, so nothing of the start outlives the settling cycles.
        f"vsup vdd 0 pwl(0 0 {EDGE:.6e} {{vdd}})",
        f"vpi vdd_pi 0 pwl(0 0 {EDGE:.6e} {{vdd}})",
        "vss vss 0 0",
        # Bench quadrature clocks through 50 ohm; a pulse's edges here are its 0-100 % ramps.
        f"vip sip 0 pulse(0 {{vdd}} 0 {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
        f"vin sin 0 pulse({{vdd}} 0 0 {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
        f"vqp sqp 0 pulse(0 {{vdd}} {quarter:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
        f"vqn sqn 0 pulse({{vdd}} 0 {quarter:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {period:.6e})",
        f"rip sip cki_p '{R_SOURCE}*rscale'",
        f"rin sin cki_n '{R_SOURCE}*rscale'",
        f"rqp sqp ckq_p '{R_SOURCE}*rscale'",
        f"rqn sqn ckq_n '{R_SOURCE}*rscale'",
    ]
    for clock in ("cki_p", "cki_n", "ckq_p", "ckq_n"):
        lines.append(f"cw_{clock} {clock} 0 'cw_route*wscale*cscale'")
    for i, bit in enumerate(bits):
        lines.append(f"vc{i} sc{i} 0 {'{vdd}' if bit else '0'}")
        lines.append(f"rc{i} sc{i} c{i} '{R_CODE}*rscale'")
    lines += [
        "xpi cki_p cki_n ckq_p ckq_n c0 c1 c2 c3 c4 c5 pio_p pio_n vdd_pi vss pi_slice",
        "xbp pio_p ck0 vdd vss clkbuf",
        "xbn pio_n ck180 vdd vss clkbuf",
        "cwp pio_p 0 '2*cw_route*wscale*cscale'",
        "cwn pio_n 0 '2*cw_route*wscale*cscale'",
        f"cw0 ck0 0 '{1 + LATCHES}*cw_route*wscale*cscale'",
        f"cw180 ck180 0 '{1 + LATCHES}*cw_route*wscale*cscale'",
    ]
    if ports:
        lines.append("vcm dcm 0 '0.5*vdd/0.7'")
        for n in range(LATCHES):
            clk, clkb = ("ck0", "ck180") if n in CLK_ON_CK0 else ("ck180", "ck0")
            lines += _latch(n, ports, clk, clkb)
    else:
        c_clk, c_clkb = pins
        many, few = len(CLK_ON_CK0), LATCHES - len(CLK_ON_CK0)
        # measured pin capacitances, in farads, already at this corner
        lines.append(f"cl0 ck0 0 {many * c_clk + few * c_clkb:.6e}")
        lines.append(f"cl180 ck180 0 {few * c_clk + many * c_clkb:.6e}")
    # the code path holding the code from the start (its state would otherwise outlive the settling cycles)
    lines.append(code_state_ic(code, "xpi"))
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 0.9) * period
    vectors = ["v(cki_p)", "v(ck0)", "v(pio_p)", "v(pio_n)", "i(vpi)"]
    return "\n".join(lines + _control(stop, f"{'check' if ports else 'code'}{code}.txt", vectors, step_ps)) + "\n"


def run(name, text, work, slot=None):
    """Run one deck (in its place `slot` of a signoff_env.Slots, ngspice.call); its waveform file as an array.
    Raises BenchError on any sign of a failed run."""
    (work / f"{name}.sp").write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        code = ngspice.call(["ngspice", "-b", f"{name}.sp"], work, handle, slot=slot)
    out = log.read_text(errors="replace")
    bad = FAILURE.search(out)
    if code != 0 or DONE not in out or bad:
        why = bad[0].strip() if bad else f"exit {code}" if code else "no end of run"
        raise BenchError(f"{name}: ngspice run failed ({why}); see {log}")
    return read(name, text, work)


def read(name, text, work):
    """The waveform file of a finished run of deck `text` in work, as an array (BenchError if it is missing,
    short or not finite)."""
    log = work / f"{name}.log"
    data = re.search(r"(?m)^wrdata (\S+)", text)[1]
    if not (work / data).exists():
        raise BenchError(f"{name}: no waveform written; see {log}")
    array = np.loadtxt(work / data, skiprows=1, ndmin=2)
    if array.shape[0] < 10 or not np.all(np.isfinite(array)):
        raise BenchError(f"{name}: waveform empty or not finite")
    return array


def pin_capacitance(data, vdd, period):
    """Charge over swing of each clock pin, averaged over the rising and falling edges after the first."""
    t, i_clk, i_clkb = data.T
    values = []
    for current in (i_clk, i_clkb):
        charges = []
        for n in range(1, 4):   # windows of half a period around each edge, after the first cycle
            for start in (n * period, n * period + period / 2):
                window = (t >= start) & (t <= start + period / 2)
                charges.append(abs(np.trapezoid(current[window], t[window])))
        values.append(float(np.mean(charges)) / vdd)
    if not all(0 < c < 1e-13 for c in values):
        raise BenchError(f"latch clock pin capacitances out of range: {values}")
    return values


def delay_of(data, vdd, period):
    t, ckip, ck0 = data[:, 0], data[:, 1], data[:, 2]
    t_from = SETTLE_CYCLES * period
    ref = pi_measure.crossings(t, ckip, vdd / 2, "rise")
    out = pi_measure.crossings(t, ck0, vdd / 2, "rise")
    out = out[out < t_from + MEASURE_CYCLES * period]
    return pi_measure.cycle_delay(ref, out, period, t_from)


def edges_of(data, vdd, period):
    """Power of the interpolator, its output edges and skew, the buffer's edges and duty cycle."""
    t, _, ck0, pio_p, pio_n, ipi = data.T
    t_from = SETTLE_CYCLES * period
    window = (t >= t_from) & (t <= t_from + MEASURE_CYCLES * period)
    figures = {"power": -vdd * np.trapezoid(ipi[window], t[window]) / (t[window][-1] - t[window][0])}
    low, high, mid = 0.2 * vdd, 0.8 * vdd, vdd / 2
    for name, wave in (("pi", pio_p), ("buf", ck0)):
        figures[f"{name}_rise"] = pi_measure.edge_time(t, wave, low, high, "rise", t_from)
        figures[f"{name}_fall"] = pi_measure.edge_time(t, wave, low, high, "fall", t_from)
    rise_p = pi_measure.crossings(t, pio_p, mid, "rise")
    fall_n = pi_measure.crossings(t, pio_n, mid, "fall")
    rise_p = rise_p[rise_p >= t_from]
    if rise_p.size == 0 or fall_n.size == 0:
        raise BenchError("no out_p rising or out_n falling edge to measure skew on")
    figures["skew"] = float(np.mean([fall_n[np.argmin(abs(fall_n - r))] - r for r in rise_p]))
    ck_rise = pi_measure.crossings(t, ck0, mid, "rise")
    ck_fall = pi_measure.crossings(t, ck0, mid, "fall")
    highs = [ck_fall[ck_fall > r][0] - r for r in ck_rise[ck_rise >= t_from] if np.any(ck_fall > r)]
    if not highs:
        raise BenchError("no complete high phase of the buffer output")
    figures["duty"] = float(np.mean(highs)) / period
    return figures
