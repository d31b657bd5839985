"""Interpolator code-change bench (sign-off command bench of pi_slice, clkbuf, dt_latch, dfe_sel and div2): does the
data interpolator lose or add an output edge when its code changes?

Run as `python benches/pi_change.py` from the project's root with SIGNOFF_HEADER (models, temperature and the
corner's .param lines, gbps among them), SIGNOFF_NETLIST (the leaf netlists, which must hold pi_slice, clkbuf,
dt_latch, dfe_sel and div2) and SIGNOFF_DIR (the run folder). Every figure comes from simulations of this corner
run here.

Circuit of each deck (python/stabaud/pi_change.py): the slice's data interpolator xpii fed by the bench's quadrature
clocks at gbps/4 GHz (0 to vdd pulses, 20 ps edges, through 50 ohm, Q a quarter period after I), its six code pins
driven through 1 kohm by PWL sources whose changing bits ramp over 20 ps; its outputs pi_ip and pi_in drive the
clock buffers xcb0 and xcb180 (ck0 and ck180), and ck0/ck180 clock what they clock in the slice: the four phase-0
and phase-2 dt_latch (data at the latch common mode +-10 mV), the two dfe_sel whose retiming latches they clock
(their h and l from those latches) and the divider div2. Every net carries cw_route for each block that it
reaches in the slice (ck0/ck180 8, pi_ip/pi_in 2, the bench clocks 3, each code pin 1, the selector and divider
outputs 2). The interpolator's code path starts holding the deck's first code. Not on the bench: the other two
interpolators (xpiq, xpia), whose clock pins in the slice hang on the same bench clocks (only their route wire is
here), the phase-1 and phase-3 latches and the demux cells.

The code changes, each deck a continuous code path of at most 16 changes 5 periods or more apart on the grid and 6.3
or more on the scans (from a change's last bit: consecutive changes overlap, each counted before the next can move
an edge), at most PARALLEL ngspice runs at once (as many as the machine's cores, those beyond BASE at a lower
priority):
- the grid: for each pair (16, 15), (32, 31), (48, 47), (0, 63) (each across a quadrant boundary) and (8, 7)
  (inside a quadrant), at each of 8 instants k T/8 across the period T, the step down and then the step back up at
  the same instant; 80 changes in five decks;
- the window scan: first a probe deck for each old code of the scans reads, with the code held, the rising crossing
  of the clock of the sampler that takes the code pins (pi_slice's cre); then 32 -> 31 and 31 -> 32 (every bit
  changes) at each offset from -24 to -4 ps, 1 ps apart, from that crossing of the old code, the bits together
  (down and up at each offset; 42 changes in three decks); then, with the fine part's span (below) from those
  steps, 32 <> 31 in two groups 400 ps apart (the spread of the code outputs that the logic's constraints allow),
  the group named first at the offset: the unit bits c0..c3 before the quadrant bits c4 c5, the quadrant bits
  first, c0..c2 before c3..c5, and c3..c5 first, each at offsets 0.5 ps apart from 1 ps before that span to 1 ps
  after it (one step at each offset, down and up by turns; a deck a group). Outside the span the sampler takes the
  first group's bits cleanly at its first crossing and the second group's two crossings later, the same samples at
  every offset there;
- its fine part: 16 <> 15, 32 <> 31, 48 <> 47 and 0 <> 63, down and up, 0.25 ps apart across the sampler's window:
  from the last 1 ps offset up to which the sampler's first sample after the steps of the bits together
  is the new code (both directions) to the first from which it is the old one; 8 changes an offset; where a pair's
  sampler is not clean at an end of that span (the new code at its first offset, the old at its last, both
  directions), 1 ps more past that end for that pair, at most twice.
At each change, on each of ck0 and ck180, the count of rising edges between the last settled edge before and the
first settled edge after, against the count that the code's step gives, and in every period the code held by each
integrator's register (ka*, kb*) and by the sampler (ke*), read before their clocks rise (python/stabaud/pi_change.py
gives the equations). Figures, for the grid, with the prefix window_ for the window scan with its fine part, and with
the prefix fine_ for the fine part alone:
- edges_lost_added: the sum over all changes and both outputs of |measured - expected| edges;
- edges_lost, edges_added: the edges missing (measured below expected) and the edges too many, summed;
- period_error_ps: the worst period between those edges off T by more than the code's step, over all changes and
  both outputs; period_error_down_ps, period_error_up_ps: the same over the down steps and over the up steps of
  the pairs across a quadrant boundary;
- settled_spread_ps: the widest spread of the phases of the settled edges within a window before or after a change;
- changes: the number of code changes simulated (a step of the fine part at a 1 ps offset of 32 <> 31 repeats one of
  the window scan's);
- mixed_periods: the periods in which integrator A's or B's register held a code that was neither the old nor the
  new one of the change (mixed_periods_a, mixed_periods_b: each register's; mixed_changes: the changes with any);
- sampler_mixed: the sampler's samples that were neither, at the changes whose bits move together (a scan that
  reaches the sampler's window shows some; they reach no integrator);
and fine_from_ps, fine_to_ps: the fine part's span over every pair; groups_from_ps, groups_to_ps: the groups'
offsets; sampler_phase_<code>_ps: the probes' crossings, modulo the period. The table of every change and output
is written to pi_change_changes.txt in the run folder.
Exits non-zero when any simulation or reading fails, or when a pair's sampler is still not clean at an end of its
span after 2 ps more (its window would reach past the scan).
"""
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from stabaud import pi_decks, pi_change, signoff_env  # noqa: E402

# ngspice runs at once: as many as the machine has cores, those beyond half of them at nice
# signoff_env.EXTRA_NICE (signoff_env.Slots; python/stabaud/blockruns.py, JOBS, says why).
PARALLEL = signoff_env.share(1.0)
BASE = signoff_env.share(0.5)
TABLE = "pi_change_changes.txt"


def print_figures(figures, reads, prefix, ps):
    for name in ("edges_lost_added", "edges_lost", "edges_added"):
        print(f"{prefix}{name} = {figures[name]}")
    for name in ("period_error", "period_error_down", "period_error_up", "settled_spread"):
        print(f"{prefix}{name}_ps = {figures[name] * ps:.1f}")
    for name, value in reads.items():
        print(f"{prefix}{name} = {value}")


def main():
    try:
        env = signoff_env.read(["HEADER", "NETLIST", "DIR"], files=("HEADER", "NETLIST"))
    except signoff_env.SignoffEnvError as error:
        print(f"pi_change: {error}", file=sys.stderr)
        return 2
    header, netlist, work = env["header"], env["netlist"], Path(env["dir"]).resolve()
    ps = 1e12
    try:
        vdd, gbps = pi_decks.corner_params(header.read_text())
        text = pi_decks.netlist_text(netlist)
        for cell, ports in pi_change.PORTS.items():
            found = pi_decks.subckt_ports(text, cell)
            if found is None:
                raise pi_change.PiChangeError(f"{netlist} holds no .subckt {cell}")
            if [p.lower() for p in found] != ports:
                raise pi_change.PiChangeError(f"{cell} ports {found} are not {ports}")
        period = 4e-9 / gbps
        work.mkdir(parents=True, exist_ok=True)
        grid, window = pi_change.chunks(), pi_change.window_chunks()
        codes = sorted({code for pair in (pi_change.WINDOW_PAIR,) + pi_change.FINE_PAIRS for code in pair})

        slots = signoff_env.Slots(BASE, PARALLEL)

        def slotted(name, text):
            with slots.slot() as slot:
                return pi_change.run(name, text, work, slot=slot)

        def submit(pool, name, chunk, phases=None):
            return pool.submit(slotted, name, pi_change.deck(chunk, header, netlist, period, f"{name}.txt", phases))

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            probes = {code: pool.submit(slotted, f"pi_change_probe_{code}",
                                        pi_change.probe_deck(code, header, netlist, period,
                                                             f"pi_change_probe_{code}.txt"))
                      for code in codes}
            phases = {code: pi_change.sampler_phase(job.result(), vdd, period) for code, job in probes.items()}
            window_jobs = [submit(pool, f"pi_change_window_{n}", chunk, phases) for n, chunk in enumerate(window)]
            grid_jobs = [submit(pool, f"pi_change_{n}", chunk) for n, chunk in enumerate(grid)]
            # the fine scan's span from E's first samples at the window scan's steps of the bits together
            samples = {}
            for chunk, job in zip(window, window_jobs):
                if any(c.group == "together" for c in chunk):
                    for r in pi_change.read_deck(job.result(), chunk, vdd, period, phases):
                        samples[r.change] = r.first
            offsets = pi_change.fine_offsets(samples)
            fine = pi_change.fine_chunks(offsets)
            fine_jobs = [submit(pool, f"pi_change_fine_{n}", chunk, phases) for n, chunk in enumerate(fine)]
            # the groups across the same span, and a margin beyond it
            groups = pi_change.group_chunks(offsets)
            group_jobs = [submit(pool, f"pi_change_groups_{n}", chunk, phases) for n, chunk in enumerate(groups)]

            def collect(decks, jobs, deck_phases):
                results, reads = [], []
                for chunk, job in zip(decks, jobs):
                    wave = job.result()
                    results += pi_change.count_deck(wave, chunk, vdd, period, deck_phases)
                    reads += pi_change.read_deck(wave, chunk, vdd, period, deck_phases)
                return results, reads

            # each pair's span carried past an end where the sampler's first sample is not clean
            fine_results, fine_reads = collect(fine, fine_jobs, phases)
            for round_ in range(pi_change.FINE_ROUNDS + 1):
                more = pi_change.fine_extension(fine_reads)
                if not more:
                    break
                if round_ == pi_change.FINE_ROUNDS:
                    raise pi_change.PiChangeError(
                        "the sampler's window reaches past the fine scan's span after "
                        f"{pi_change.FINE_ROUNDS * pi_change.FINE_EXTEND * pi_change.FINE_STEP_PS:g} ps more: "
                        + ", ".join(f"{a}<>{b} {lo:+.2f} to {hi:+.2f} ps"
                                    for (a, b), (lo, hi, _, _) in pi_change.fine_ends(fine_reads).items()))
                jobs = [submit(pool, f"pi_change_fine_more{round_}_{n}", chunk, phases)
                        for n, chunk in enumerate(more)]
                results, reads = collect(more, jobs, phases)
                fine, fine_results, fine_reads = fine + more, fine_results + results, fine_reads + reads
            sets = {"grid": collect(grid, grid_jobs, None),
                    "window": collect(window + groups, window_jobs + group_jobs, phases),
                    "fine": (fine_results, fine_reads)}
        figures = {name: (pi_change.figures(results), pi_change.read_figures(reads))
                   for name, (results, reads) in sets.items()}
        scan = sets["window"][0] + sets["fine"][0], sets["window"][1] + sets["fine"][1]
        figures["scan"] = pi_change.figures(scan[0]), pi_change.read_figures(scan[1])
        spans = pi_change.fine_ends(fine_reads)
        group_span = pi_change.group_offsets(offsets)
    except (pi_decks.BenchError, ValueError, OSError) as error:
        print(f"pi_change: {error}", file=sys.stderr)
        return 1
    with open(work / TABLE, "w") as handle:
        handle.write(f"sampler clock ({pi_change.SAMPLER_CLOCK}) rising crossing, modulo the period: "
                     + ", ".join(f"code {code} {phase * ps:.2f} ps" for code, phase in phases.items()) + "\n")
        handle.write(f"fine scan, {pi_change.FINE_STEP_PS} ps apart: "
                     + ", ".join(f"{a}<>{b} {lo:+.2f} to {hi:+.2f} ps"
                                 for (a, b), (lo, hi, _, _) in spans.items()) + "\n")
        handle.write(f"groups, {pi_change.GROUP_STEP_PS} ps apart: {group_span[0]:+.2f} to {group_span[-1]:+.2f} ps\n")
        handle.write("set change instant group output step_ps measured expected count_diff period_error_ps "
                     "spread_ps mixed_a mixed_b sampler_first sampler_mixed\n")
        for name, (results, reads) in sets.items():
            by_change = {r.change: r for r in reads}
            for r in results:
                instant = f"{r.change.instant}/{pi_change.INSTANTS}" if name == "grid" else f"{r.change.instant:+.2f}ps"
                g = by_change[r.change]
                handle.write(f"{name} {r.change.start}>{r.change.end} {instant} {r.change.group} {r.output} "
                             f"{r.step * ps:.2f} {r.measured} {r.expected} {r.diff:+d} {r.period_error * ps:.1f} "
                             f"{r.spread * ps:.2f} {g.mixed_a} {g.mixed_b} {g.first} {g.sampler_mixed}\n")
    print_figures(*figures["grid"], "", ps)
    print_figures(*figures["scan"], "window_", ps)
    print_figures(*figures["fine"], "fine_", ps)
    print(f"fine_from_ps = {min(lo for lo, _, _, _ in spans.values()):.2f}")
    print(f"fine_to_ps = {max(hi for _, hi, _, _ in spans.values()):.2f}")
    print(f"groups_from_ps = {group_span[0]:.2f}")
    print(f"groups_to_ps = {group_span[-1]:.2f}")
    for code, phase in phases.items():
        print(f"sampler_phase_{code}_ps = {phase * ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
