"""Latch offset bench (sign-off command bench of dt_latch, with rx_term and ctle_stage for the common mode).

Run as `python benches/latch_offset.py` from the project's root with SIGNOFF_HEADER (models, temperature and the
corner's .param lines, sigvt_fin among them), SIGNOFF_NETLIST (the leaf netlists: dt_latch, rx_term, ctle_stage),
SIGNOFF_DIR (the run folder), SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_GBPS and SIGNOFF_SIGVT_FIN. Every figure comes
from simulations of this corner run here, by python/stabaud/latch_offset.py:

- an operating point of rx_term and circuits/ctle.spice: the CTLE's output common mode, at which the latches'
  inputs and references sit; an AC run of the CTLE's output and of one latch input: the CTLE's output resistance,
  which drives each latch input, and the capacitance that each latch's input pins carry, as the slicer input
  does in the slice;
- ROUNDS runs of one deck holding one dt_latch for each of the SEEDS (every device with its own delvtrand, drawn
  with numpy's default_rng(seed) from sigvt_fin / sqrt(nfin)) and three check latches without mismatch; each latch
  has its own input, ramped one step a clock cycle (4 GHz, each latch its own clock pair) across its bracket,
  the references at zero difference; the offset of a seed is the input inp - inn where q flips from 0 to 1; a
  further round or two for the latches whose undecided probes left their bracket wide;
- the costs of the latch as drawn: its clock pins' capacitance (benches/pi_lin.py's pin deck), and one plain
  latch's clock to q at +-10 mV and energy a decision (python/stabaud/latch_offset.py, measure_timing).

Prints, and nothing else in the form name=value: offset_worst_mv (the largest magnitude over the seeds; the
specification's latch offset row), offset_sigma_mv (their 1-sigma, n - 1), threshold_gain (the check latches'
threshold step for a step of refp - refn), samples (the number of seeds), r_source_ohm (the CTLE's output
resistance used), input_ff (a latch input at LOAD_FREQ in reset), clk_pin_ff and clkb_pin_ff, ckq_rise_ps and
ckq_fall_ps (the worst of each direction), energy_fj. The details file latch_offset_details.txt in SIGNOFF_DIR
lists every seed with its signed offset and bracket, the common mode, the loads, the check latches' systematic
offset and threshold gain, the undecided probes, the costs and the runs. Exits non-zero when a simulation fails
or an offset can't be found.
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from stabaud import blockruns, latch_offset, netlist, signoff_env  # noqa: E402

SEEDS = tuple(range(1, 31))   # fixed: the seeds of the sign-off's mismatch samples
CELLS = ("dt_latch", "rx_term", "ctle_stage")
CTLE = ROOT / "circuits" / "ctle.spice"
ENV = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "GBPS", "SIGVT_FIN")   # SIGNOFF_*, signoff_env.read


class BenchError(Exception):
    pass


def say(message):
    """A message on stderr with no `name=value` in it (sign-off reads such lines as figures)."""
    print(f"latch_offset: {message}".replace("=", " is "), file=sys.stderr)


def corner_figures(header_text, env):
    """vdd, gbps and sigvt_fin: the header's .param lines, which must agree with sign-off's variables (env:
    signoff_env.read's, their numbers read)."""
    out = {}
    for name in ("vdd", "gbps", "sigvt_fin"):
        value = latch_offset.header_param(header_text, name)
        if value is None:
            raise BenchError(f"the header sets no .param {name}")
        given = env[name]
        if abs(value - given) > 1e-9 * max(1.0, abs(given)):
            raise BenchError(f"the header's {name} {value:g} differs from SIGNOFF_{name.upper()} {given:g}")
        out[name] = value
    return out


def details(path, corner, figures, result, seeds, spent, costs):
    mv = 1e3
    values = np.array([result.offsets[s] for s in seeds])
    seed, value = latch_offset.worst(result.offsets)
    lines = [
        f"latch offset at {corner}: {len(seeds)} seeds, sigvt_fin {figures['sigvt_fin']:g} V a fin (delvtrand of a "
        f"device of n fins drawn from sigvt_fin / sqrt(n) with numpy default_rng(seed), netlist order)",
        f"offset = inp - inn where q flips from 0 to 1 with refp = refn (positive: inp must exceed inn by it)",
        f"CTLE output common mode (operating point of rx_term and ctle): {result.vcm:.4f} V; inputs and references "
        f"at it",
        f"worst: seed {seed}, {value * mv:+.3f} mV; mean {values.mean() * mv:+.3f} mV, 1-sigma "
        f"{latch_offset.sigma(values) * mv:.3f} mV (n - 1)",
        f"slicer input as each latch's pins carry it: 10 cw_route and {result.loads['pin_load'] * 1e15:.3f} fF (the CTLE "
        f"output's {result.loads['c_ctle'] * 1e15:.3f} fF and {latch_offset.OTHER_LATCHES} other latch inputs of "
        f"{result.loads['c_in_low'] * 1e15:.3f} fF, in reset, at {latch_offset.LOAD_FREQ / 1e9:g} GHz), through "
        f"the CTLE's output resistance {result.loads['r_ctle']:.1f} ohm (the real part of its output admittance at "
        f"{latch_offset.LOAD_FREQ / 1e9:g} GHz); a latch input at a static point with clk high: "
        f"{result.loads['c_in_high'] * 1e15:.3f} fF (not used)",
        f"clocks: each latch its own pair, {latch_offset.CLOCK_EDGE * 1e12:g} ps linear edges (0-100 %) through "
        f"{latch_offset.CLOCK_R} ohm and a cw_route a pin",
        f"check latches (no mismatch): offset {result.checks['nominal'] * mv:+.3f} mV; with refp - refn at "
        f"+{latch_offset.REF_CHECK * mv:g} / -{latch_offset.REF_CHECK * mv:g} mV the flip at "
        f"{result.checks['ref_plus'] * mv:+.3f} / {result.checks['ref_minus'] * mv:+.3f} mV: threshold gain "
        f"{result.checks['gain']:.4f}",
        f"devices with a draw: {len(result.devices)} (" + ", ".join(f"{d} {n}" for d, n in result.devices) + ")",
        "seeds whose decisions were mixed over a zone near the flip (bracketed around it): " +
        (", ".join(f"{s} ({result.zones[s] * mv:.3f} mV)" for s in seeds if result.zones[s] > 0) or "none"),
        "undecided probes (q between 25 and 75 % of vdd when read; left out of the record): " +
        ("; ".join(f"{n} at " + ", ".join(f"{x * mv:+.4f} mV ({r})" for r, x in v)
                   for n, v in result.undecided.items()) or "none"),
        "further rounds: " + ("; ".join(f"{r} for {', '.join(v)}" for r, v in result.extra.items()) or "none"),
        f"clock pins (benches/pi_lin.py's pin deck, charge over swing): clk {costs['pins'][0] * 1e15:.3f} fF, clkb "
        f"{costs['pins'][1] * 1e15:.3f} fF",
        f"plain latch, input +-{latch_offset.TIMING_X * mv:g} mV in turn (run {costs['timing']['run']}): clock to q "
        f"rising " + ", ".join(f"{d * 1e12:.2f}" for up, d in costs['timing']['delays'] if up) + " ps, falling " +
        ", ".join(f"{d * 1e12:.2f}" for up, d in costs['timing']['delays'] if not up) + " ps; energy a decision "
        f"{costs['timing']['energy'] * 1e15:.2f} fJ from the latch's own supply (clock pins and inputs not counted)",
        f"runs: {', '.join(result.runs + costs['runs'])}; {spent:.0f} s of wall time; search rounds at a largest step of "
        f"{latch_offset.STEP * 1e12:g} ps{' with KLU' if latch_offset.KLU else ''}",
        *result.reruns,
        "",
        "seed offset_mv bracket_lo_mv bracket_hi_mv",
    ]
    for s in seeds:
        lo, hi = result.brackets[s]
        lines.append(f"{s} {result.offsets[s] * mv:+.3f} {lo * mv:+.3f} {hi * mv:+.3f}")
    path.write_text("\n".join(lines) + "\n")


def measure_costs(header, cells, text, work, figures, result):
    """The latch's clock pins (benches/pi_lin.py's pin deck and its charge over the swing) and one plain latch's
    clock to q and energy a decision (latch_offset.measure_timing, with the offset run's source and loads)."""
    pi_lin = blockruns.load_pi_lin()
    period = 4e-9 / figures["gbps"]
    ports = netlist.subckt_ports(text, "dt_latch")
    deck = pi_lin.pin_deck(header, cells, period, ports).replace("wrdata pins.txt ", "wrdata latch_pins.txt ")
    if "wrdata latch_pins.txt " not in deck:
        raise BenchError("benches/pi_lin.py's pin deck no longer writes pins.txt")
    try:
        pins = pi_lin.pin_capacitance(pi_lin.run("latch_pins", deck, work), figures["vdd"], period)
    except pi_lin.BenchError as error:
        raise BenchError(f"clock pins: {error}") from None
    timing = latch_offset.measure_timing(header, cells, work, figures["vdd"], figures["gbps"], result.vcm,
                                         result.loads["r_ctle"], result.loads["pin_load"])
    return {"pins": pins, "timing": timing, "runs": ["latch_pins", timing["run"]]}


def main():
    try:
        env = signoff_env.read(ENV, numbers=("VDD", "GBPS", "SIGVT_FIN"), files=("HEADER", "NETLIST"),
                               error=BenchError)
    except BenchError as error:
        say(str(error))
        return 2
    header, cells, work = env["header"], env["netlist"], Path(env["dir"]).resolve()
    start = time.time()
    try:
        if not header.is_file():
            raise BenchError(f"no header file {header}")
        figures = corner_figures(header.read_text(), env)
        text = netlist.include_text(cells)
        for cell in CELLS:
            if netlist.subckt_ports(text, cell) is None:
                raise BenchError(f"{cells} holds no .subckt {cell}")
        if not CTLE.is_file():
            raise BenchError(f"{CTLE} is missing")
        work.mkdir(parents=True, exist_ok=True)
        result = latch_offset.measure(header, cells, work, SEEDS, figures["vdd"], figures["gbps"],
                                      figures["sigvt_fin"], CTLE)
        costs = measure_costs(header, cells, text, work, figures, result)
        details(work / "latch_offset_details.txt", env["corner"], figures, result, SEEDS,
                time.time() - start, costs)
        _, value = latch_offset.worst(result.offsets)
        spread = latch_offset.sigma([result.offsets[s] for s in SEEDS])
    except (BenchError, latch_offset.LatchOffsetError, blockruns.BlockRunError, netlist.NetlistError, OSError,
            ValueError) as error:
        say(str(error))
        return 1
    print(f"offset_worst_mv={abs(value) * 1e3:.3f}")
    print(f"offset_sigma_mv={spread * 1e3:.3f}")
    print(f"threshold_gain={result.checks['gain']:.4f}")
    print(f"samples={len(SEEDS)}")
    print(f"r_source_ohm={result.loads['r_ctle']:.1f}")
    print(f"input_ff={result.loads['c_in_low'] * 1e15:.3f}")
    print(f"clk_pin_ff={costs['pins'][0] * 1e15:.3f}")
    print(f"clkb_pin_ff={costs['pins'][1] * 1e15:.3f}")
    print(f"ckq_rise_ps={costs['timing']['rise'] * 1e12:.2f}")
    print(f"ckq_fall_ps={costs['timing']['fall'] * 1e12:.2f}")
    print(f"energy_fj={costs['timing']['energy'] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
