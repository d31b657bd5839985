"""The lane's decks: the whole receiver slice, or its front end alone, behind the bench transmitter and channel.

The lane deck (docs/design.md gives the levels and the timing):

    transmitter (PRBS, 800 mVppd, 20 ps edges, 50 ohm a side) -> channel of Run.len_cm (default 20 cm, with its
        pads) -> xdut rx_slice
    bench quadrature clocks at gbps/4 through 50 ohm -> cki_*, ckq_*
    codes as DC levels through a resistor -> cs*, alpha*, dlev*, dlev_neg, pii*, piq*, pia*
    1 fF on every bus output (d, e, a: the deserialiser's flip-flop inputs) and on ck2_p, ck2_n
    a power-up state (.ic) for the interpolators' output latches and code paths and the divider, which have
        no reset
    the slice alone on its own supply source `vdut` (transmitter, clocks and codes have their own sources)

The front-end deck (for the code sweep) keeps the slice's data path up to the slicer input: rx_term, ctle and
the nine dt_latch loads with their route loads as in rx_slice, the latches clocked by the bench clocks and
referenced by an rdac7, as in the slice.

Both write the vectors that the measurements read with wrdata (one time column, named columns).
"""

from dataclasses import dataclass, field
from pathlib import Path

from stabaud import pi_decks, sources

# Node names of the bench around xdut.
TX_P, TX_N = "tx_p", "tx_n"
PAD_P, PAD_N = "pad_p", "pad_n"
CLOCK_NODES = ("cki_p", "cki_n", "ckq_p", "ckq_n")
SUPPLY_SOURCE, SUPPLY_NODE = "vdut", "vdd_dut"
BUS = [f"d{k}" for k in range(8)]
EBUS = [f"e{k}" for k in range(8)]
ABUS = ["a0", "a1"]
LATCH_CLOCKS = ["ck0", "ck90", "ck180", "ck270"]     # phase k's latch clock, k = 0..3

# Code widths, LSB first on the numbered pins.
WIDTHS = {"cs": 4, "alpha": 7, "dlev": 7, "pii": 6, "piq": 6, "pia": 6}
CODE_R = "1k"         # the code pins' source resistance (a pin draws only gate leakage)
CODE_RANGES = {"cs": 15, "alpha": 127, "dlev": 127, "dlev_neg": 1, "pii": 63, "piq": 63, "pia": 63}


def bits_of(value, width):
    """The binary code of value, LSB first."""
    value = int(value)
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def check_codes(codes):
    """The lane's codes as a dict of ints, each in range, with piq = (pii + 16) mod 64."""
    missing = [name for name in CODE_RANGES if name not in codes]
    if missing:
        raise ValueError(f"codes: {', '.join(missing)} missing")
    out = {}
    for name, top in CODE_RANGES.items():
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"codes: {name} = {value!r}, expected an integer 0..{top}")
        out[name] = value
    if out["piq"] != (out["pii"] + 16) % 64:
        raise ValueError(f"codes: piq = {out['piq']}, but the slice's Q interpolator runs at pii + 16 = "
                         f"{(out['pii'] + 16) % 64}")
    return out


def slice_ports(codes):
    """The node list of xdut, in rx_slice's port order."""
    nodes = [PAD_P, PAD_N, *CLOCK_NODES]
    for name in ("cs", "alpha", "dlev"):
        nodes += [f"{name}{k}" for k in range(WIDTHS[name])]
    nodes.append("dlev_neg")
    for name in ("pii", "piq", "pia"):
        nodes += [f"{name}{k}" for k in range(WIDTHS[name])]
    nodes += BUS + EBUS + ABUS + ["ck2_p", "ck2_n", SUPPLY_NODE, "0"]
    return nodes


def code_sources(codes):
    """DC levels through a resistor on every code pin (sources.code)."""
    text = []
    for name in ("cs", "alpha", "dlev", "pii", "piq", "pia"):
        text.append(sources.code(name, bits_of(codes[name], WIDTHS[name]), name))
    # the sign pin is a single net (no bit number), so its level is written here
    level = "{vdd}" if codes["dlev_neg"] else "0"
    text.append(f"vcode_dlev_neg code_dlev_neg 0 {level}\nrcode_dlev_neg code_dlev_neg dlev_neg {CODE_R}\n")
    return "".join(part if part.endswith("\n") else part + "\n" for part in text)


@dataclass
class Run:
    """What a deck needs besides the circuit: timing and where it writes its vectors."""
    gbps: float
    vdd: float
    stop: float            # s
    step: float            # s, also the largest time step
    wrdata: str            # file that wrdata writes, relative to the run's folder
    clock_delay: float = 0.0
    len_cm: float = 20.0   # the channel's length (benches/channel.spice's len_cm; 20 cm is the specification's)
    klu: bool = False      # ngspice's KLU matrix solver in place of its default one
    max_points: int = None # ngspice stops the run after this many time points (`stop after`), when given
    lead: float = 0.0      # s: above 0, the channel's one-way form (channel_one_way), whose receiver sees
                           # everything this much sooner (benches/channel.spice, its header; the pulse runs)


@dataclass
class Parts:
    """The files a lane deck includes: the corner header, the leaf netlists, the SPICE above them, the channel."""
    header: Path
    netlist: Path
    ctle: Path
    rx_slice: Path
    channel: Path
    extra: list = field(default_factory=list)


# Nodes of xdut given a power-up state: (node, level as a share of vdd). sr0 and sr3 are the outputs of the
# retiming latches of DFE phases 0 and 3, clocked by ck90 and ck0, which are low in this state: those two
# latches hold at t = 0 and are given a level (the other two are transparent and follow their selectors).
POWER_UP = [("pi_ip", 0), ("pi_in", 1), ("pi_qp", 0), ("pi_qn", 1), ("pi_ap", 0), ("pi_an", 1),
            ("s2p", 0), ("s2n", 1), ("m2p", 1), ("m2n", 0), ("sr0", 0), ("sr3", 0)]


# Each interpolator's code path (its registers, the pins' sampler and the compare that loads them) in the state
# that its code holds (python/stabaud/pi_decks.py, code_state): (node, the code bit's level or its complement's).
INTERPOLATORS = (("xpii", "pii"), ("xpiq", "piq"), ("xpia", "pia"))


def register_state(codes):
    """(node of xdut, share of vdd) of every node of each interpolator's code path holding its code."""
    return [(f"{inst}.{net}", level) for inst, name in INTERPOLATORS for net, level in pi_decks.code_state(codes[name])]


def power_up_state(vdd, codes=None):
    """The .ic line that gives xdut's interpolator output latches and its divider a power-up state, and with
    codes each interpolator's code path the state of its code."""
    state = POWER_UP + (register_state(codes) if codes is not None else [])
    return ".ic " + " ".join(f"v(xdut.{node})={share * vdd:.6g}" for node, share in state)


def lane_vectors():
    """The vectors that the lane's measurements read, as wrdata names them."""
    nodes = BUS + EBUS + ABUS + ["ck2_p", "xdut.slp", "xdut.sln", *(f"xdut.{ck}" for ck in LATCH_CLOCKS), "xdut.cka",
                                 SUPPLY_NODE]
    return [f"v({node})" for node in nodes] + [f"i({SUPPLY_SOURCE})"]


def channel_instance(run):
    """The channel between the transmitter and the pads, at the run's length."""
    try:
        length = float(run.len_cm)
    except (TypeError, ValueError):
        raise ValueError(f"channel length {run.len_cm!r}: not a number of centimetres") from None
    # the channel's T line takes the sections' own delay off the scaled one: below about 0.5 cm it would be
    # negative (benches/channel.spice, its header)
    if not 1.0 <= length <= 200.0:
        raise ValueError(f"channel length {length:g} cm: expected 1 to 200 cm")
    lead = run.lead
    if isinstance(lead, bool) or not isinstance(lead, (int, float)) or not lead >= 0:
        raise ValueError(f"channel lead {lead!r}: expected a number of seconds, 0 or more")
    if lead == 0:
        return f"xch {TX_P} {TX_N} {PAD_P} {PAD_N} channel len_cm={length:g}"
    return f"xch {TX_P} {TX_N} {PAD_P} {PAD_N} channel_one_way len_cm={length:g} lead={lead:.9g}"


def _control(run, vectors):
    saves = " ".join(vectors)
    return "\n".join([
        *([".options klu"] if run.klu else []),
        f".tran {run.step:.4g} {run.stop:.6g}",
        f".save {saves}",
        ".control",
        *([] if run.max_points is None else [f"stop after {int(run.max_points)}"]),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {run.wrdata} {saves}",
        ".endc",
    ])


def _includes(paths):
    return "\n".join(f'.include "{Path(path)}"' for path in paths)


def lane_deck(parts, codes, bits, run, title="Stabaud lane: the receiver slice on transistors through the channel"):
    """The whole slice behind the transmitter and channel. bits: the PRBS sent, bit s launched at s UI."""
    codes = check_codes(codes)
    loads = "\n".join(f"cl_{node} {node} 0 1f" for node in BUS + EBUS + ABUS + ["ck2_p", "ck2_n"])
    body = [
        f"* {title}",
        _includes([parts.header, parts.netlist, parts.ctle, parts.rx_slice, parts.channel, *parts.extra]),
        "* ---- transmitter and channel",
        sources.transmitter(list(bits), run.gbps, "tx", TX_P, TX_N).rstrip("\n"),
        channel_instance(run),
        "* ---- bench quadrature clocks at gbps/4 through 50 ohm",
        sources.clocks(run.gbps, run.vdd, *CLOCK_NODES, run.clock_delay).rstrip("\n"),
        "* ---- codes: DC levels through a resistor",
        code_sources(codes).rstrip("\n"),
        "* ---- the slice, alone on its supply source",
        f"{SUPPLY_SOURCE} {SUPPLY_NODE} 0 {{vdd}}",
        "xdut " + " ".join(slice_ports(codes)) + " rx_slice",
        "* ---- the deserialiser's flip-flop inputs: 1 fF on each bus output and on ck2",
        loads,
        "* ---- power-up state of the slice's bistables without a reset: each interpolator's output latch (out_p",
        "* low, out_n high) and its code path (every node of its registers and sampler at its code's level), and",
        "* the divider (slave pair low, master pair high, as it holds while ck0 is low). With the bench clocks static",
        "* at t = 0 the operating point otherwise lands on their metastable points, where the latches and demux",
        "* cells that they clock leave the solver no solution. These are initial conditions: the transient starts",
        "* from this state and the circuit moves on from it.",
        power_up_state(run.vdd, codes),
        _control(run, lane_vectors()),
        ".end",
    ]
    return "\n".join(body) + "\n"


def front_end_vectors():
    return ["v(slp)", "v(sln)"]


def front_end_deck(parts, cs, alpha, bits, run,
                   title="Stabaud front end: transmitter, channel, rx_term, ctle and the nine latch loads", extra=()):
    """rx_term and ctle behind the transmitter and channel, loaded as in rx_slice: the slicer input slp/sln
    with its route load (10 x cw_route), nine dt_latch inputs clocked by the bench clocks (phases 0-3 as in
    rx_slice, the adaptive latch on phase 0), their references from an rdac7 at +alpha. extra: vectors written
    after front_end_vectors() (e.g. v(cki_p), the phase-0 latches' clk)."""
    i_p, i_n, q_p, q_n = CLOCK_NODES
    phase_clocks = [(i_p, i_n), (q_p, q_n), (i_n, i_p), (q_n, q_p)]
    latches = []
    for k, (clk, clkb) in enumerate(phase_clocks):
        latches.append(f"xlh{k} slp sln alp aln {clk} {clkb} h{k} h{k}b {SUPPLY_NODE} 0 dt_latch")
        latches.append(f"xll{k} slp sln aln alp {clk} {clkb} l{k} l{k}b {SUPPLY_NODE} 0 dt_latch")
    latches.append(f"xlad slp sln alp aln {i_p} {i_n} ad adb {SUPPLY_NODE} 0 dt_latch")
    alpha_pins = " ".join(f"alpha{k}" for k in range(7))
    body = [
        f"* {title}",
        _includes([parts.header, parts.netlist, parts.ctle, parts.channel, *parts.extra]),
        sources.transmitter(list(bits), run.gbps, "tx", TX_P, TX_N).rstrip("\n"),
        channel_instance(run),
        sources.clocks(run.gbps, run.vdd, *CLOCK_NODES, run.clock_delay).rstrip("\n"),
        sources.code("cs", bits_of(cs, 4), "cs").rstrip("\n"),
        sources.code("alpha", bits_of(alpha, 7), "alpha").rstrip("\n"),
        f"{SUPPLY_SOURCE} {SUPPLY_NODE} 0 {{vdd}}",
        f"xterm {PAD_P} {PAD_N} {SUPPLY_NODE} 0 rx_term",
        f"xctle {PAD_P} {PAD_N} slp sln cs0 cs1 cs2 cs3 {SUPPLY_NODE} 0 ctle",
        f"xdaca {alpha_pins} 0 alp aln {SUPPLY_NODE} 0 rdac7",
        *latches,
        f"cw_pad_p {PAD_P} 0 {{2*cw_route*wscale*cscale}}",
        f"cw_pad_n {PAD_N} 0 {{2*cw_route*wscale*cscale}}",
        f"cw_slp slp 0 {{10*cw_route*wscale*cscale}}",
        f"cw_sln sln 0 {{10*cw_route*wscale*cscale}}",
        f"cw_alp alp 0 {{9*cw_route*wscale*cscale}}",
        f"cw_aln aln 0 {{9*cw_route*wscale*cscale}}",
        _control(run, front_end_vectors() + list(extra)),
        ".end",
    ]
    return "\n".join(body) + "\n"
