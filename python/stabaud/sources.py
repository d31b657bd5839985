"""SPICE text for the bench sources: the transmitter, the quadrature clocks and the static codes.

Each function returns plain deck lines (a str ending in a newline) to paste into a deck. Units: times in
seconds, rates in Gb/s, levels in volts, resistances in ohms, capacitances in farads. A level given as a
str is the name of a deck parameter (or an expression of them) and is written in braces, e.g. "vdd" ->
{vdd}; a level given as a number is written as that many volts.

These are bench parts (Stabaud blocks, section Bench parts), not the IP: their sources are ideal and their
resistors and capacitors are not scaled with the corner.
"""

import re

TX_VPPD = 0.8            # V peak-to-peak differential into a matched 100 ohm load
TX_EDGE = 20e-12         # s, linear 0-100 % edge of the transmitter
TX_R = 50.0              # ohm, source resistance a side
TX_C = 100e-9            # F, AC-coupling capacitor a side
CLOCK_EDGE = 20e-12      # s, linear 0-100 % edge of the bench clocks
CLOCK_R = 50.0           # ohm, clock source resistance
CODE_R = 1e3             # ohm, resistor in series with each static code bit

_NAME = re.compile(r"^[A-Za-z0-9_]+$")


def _num(x):
    """A number as SPICE text, with enough digits for a time of 100 ns at 0.01 ps."""
    return f"{x:.12g}"


def _level(v):
    """A voltage: a number (volts) as is, a parameter name or expression in braces."""
    if isinstance(v, str):
        v = v.strip()
        if not v:
            raise ValueError("empty level")
        return v if v.startswith("{") else "{" + v + "}"
    return _num(float(v))


def _check_name(name):
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"source name {name!r}: letters, digits and _ only")


def _check_bits(bits):
    bits = list(bits)
    for b in bits:
        if isinstance(b, bool) or int(b) != b or b not in (0, 1):
            raise ValueError(f"bit {b!r}: 0 or 1 only")
    return [int(b) for b in bits]


def _pwl(points, per_line=4):
    """PWL(t v t v ...) over continuation lines."""
    pairs = [f"{_num(t)} {_num(v)}" for t, v in points]
    lines = []
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[k:k + per_line]))
    return "PWL(\n" + "\n".join(lines) + " )"


def transmitter_points(bits, gbps, start=0.0, amplitude=TX_VPPD / 2, edge=TX_EDGE):
    """The open-circuit voltage of the p side as (time s, volts) PWL corners.

    Idle at 0 V until `start`; bit k (0-based) occupies [start + k/rate, start + (k+1)/rate): its edge
    begins at the boundary and takes `edge` seconds (linear), a 1 is +amplitude, a 0 is -amplitude. After
    the last bit the level holds. The n side is the negative of the p side.
    """
    bits = _check_bits(bits)
    if not gbps > 0:
        raise ValueError(f"rate {gbps!r} Gb/s: must be positive")
    ui = 1e-9 / gbps
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge!r} s: must be positive and shorter than the bit ({ui:.4g} s)")
    if start < 0:
        raise ValueError(f"start {start!r} s: must be >= 0")
    points = [(0.0, 0.0)]
    level = 0.0
    for k, b in enumerate(bits):
        new = amplitude if b else -amplitude
        if new != level:
            t = start + k * ui
            if t > points[-1][0]:
                points.append((t, level))
            points.append((t + edge, new))
            level = new
    return points


def transmitter(bits, gbps, name, out_p, out_n, start=0.0):
    """The bench transmitter: a differential Thevenin source sending `bits` at `gbps` Gb/s.

    800 mVppd into a matched 100 ohm differential load, i.e. +-0.4 V open circuit on each side (+-0.8 V
    differential), with linear 20 ps (0-100 %) edges; 50 ohm on each side (ideal, unscaled); each side
    AC-coupled to `out_p` / `out_n` through 100 nF, so that the receiver's termination sets the common
    mode (the deck needs a DC path from out_p and out_n, such as the receiver's termination).
    The source idles at 0 V differential (the PRBS mean, so the coupling capacitors start settled) until
    `start` seconds, where the first bit's edge begins; bit k's edge begins at start + k / (gbps 1e9) s.
    bits: a sequence of 0/1 (1 drives out_p above out_n). name: prefix of the element and internal node
    names (letters, digits, _). Returns deck lines.
    """
    _check_name(name)
    bits = _check_bits(bits)
    pts = transmitter_points(bits, gbps, start)
    neg = [(t, -v if v else 0.0) for t, v in pts]
    vp, vn = f"{name}_vp", f"{name}_vn"
    ap, an = f"{name}_ap", f"{name}_an"
    lines = [
        f"* transmitter {name}: {len(bits)} bits at {_num(gbps)} Gb/s from {_num(start)} s, "
        f"800 mVppd into 100 ohm, 20 ps edges, 50 ohm and 100 nF a side",
        f"V{name}_p {vp} 0 {_pwl(pts)}",
        f"V{name}_n {vn} 0 {_pwl(neg)}",
        f"R{name}_p {vp} {ap} {_num(TX_R)}",
        f"R{name}_n {vn} {an} {_num(TX_R)}",
        f"C{name}_p {ap} {out_p} {_num(TX_C)}",
        f"C{name}_n {an} {out_n} {_num(TX_C)}",
    ]
    return "\n".join(lines) + "\n"


def clocks(gbps, vdd, i_p, i_n, q_p, q_n, delay, name="ck"):
    """The bench quadrature clocks: square waves at gbps/4 GHz from 0 to `vdd`, each through 50 ohm.

    vdd: the high level, volts (a number) or a deck parameter (a str, written {vdd}). i_p rises at `delay`
    seconds (edge 20 ps linear, 0-100 %, so it crosses mid-level at delay + 10 ps) and falls half a period
    later; i_n is its complement; q_p and q_n are the same a quarter period (one bit) later. Duty cycle 50 %
    at mid-level. Before its first edge each output sits at its starting level (i_p, q_p at 0; i_n, q_n at
    vdd). name: prefix of the element and internal node names. Returns deck lines.
    """
    _check_name(name)
    if not gbps > 0:
        raise ValueError(f"rate {gbps!r} Gb/s: must be positive")
    if delay < 0:
        raise ValueError(f"delay {delay!r} s: must be >= 0")
    period = 4e-9 / gbps
    width = period / 2 - CLOCK_EDGE
    if width <= 0:
        raise ValueError(f"clock period {period:.4g} s too short for 20 ps edges")
    hi = _level(vdd)
    lines = [f"* clocks {name}: {_num(gbps / 4)} GHz quadrature, 0 to {hi}, 20 ps edges, 50 ohm, "
             f"I from {_num(delay)} s, Q a quarter period later"]
    for node, v1, v2, t0 in ((i_p, "0", hi, delay), (i_n, hi, "0", delay),
                             (q_p, "0", hi, delay + period / 4), (q_n, hi, "0", delay + period / 4)):
        src = f"{name}_s_{node}"
        lines.append(f"V{name}_{node} {src} 0 PULSE({v1} {v2} {_num(t0)} {_num(CLOCK_EDGE)} "
                     f"{_num(CLOCK_EDGE)} {_num(width)} {_num(period)})")
        lines.append(f"R{name}_{node} {src} {node} {_num(CLOCK_R)}")
    return "\n".join(lines) + "\n"


def code(name, bits, node_prefix, vdd="vdd"):
    """A static code: bit k (bits[0] the LSB) drives node f"{node_prefix}{k}" to 0 or `vdd` through 1 kohm.

    vdd: the high level, volts (a number) or a deck parameter (a str, default "vdd", written {vdd}).
    name: prefix of the element and internal node names (vcode_NAMEk, rcode_NAMEk, code_NAMEk).
    Returns deck lines.
    """
    _check_name(name)
    bits = _check_bits(bits)
    if not bits:
        raise ValueError(f"code {name}: no bits")
    hi = _level(vdd)
    msb_first = "".join(str(b) for b in reversed(bits))
    lines = [f"* code {name}: {msb_first} (MSB first) on {node_prefix}0..{node_prefix}{len(bits) - 1}, "
             f"0 or {hi} through 1 kohm"]
    for k, b in enumerate(bits):
        src = f"code_{name}{k}"
        lines.append(f"vcode_{name}{k} {src} 0 {hi if b else '0'}")
        lines.append(f"rcode_{name}{k} {src} {node_prefix}{k} {_num(CODE_R)}")
    return "\n".join(lines) + "\n"
