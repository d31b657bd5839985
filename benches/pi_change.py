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

The code changes, each deck a continuous code path of 8 changes 6 periods apart (from a change's last bit), at most
PARALLEL ngspice runs at once (a quarter of the machine's cores):
- the grid: for each pair (16, 15), (32, 31), (48, 47), (0, 63) (each across a quadrant boundary) and (8, 7)
  (inside a quadrant), at each of 8 instants k T/8 across the period T, the step down and then the step back up at
  the same instant; 80 changes in ten decks;
- the window scan: first a probe deck for each of 32 and 31 reads, with the code held, the rising crossing of the
  clock of the register that takes the code pins (pi_slice's cre); then 32 -> 31 and 31 -> 32 (every bit changes)
  at each offset from -24 to -4 ps, 1 ps apart, from that crossing of the old code: the bits together (down and up
  at each offset), and in two groups 400 ps apart (the spread of the code outputs that the logic's constraints
  allow), the group named first at the offset: the unit bits c0..c3 before the quadrant bits c4 c5, the quadrant
  bits first, c0..c2 before c3..c5, and c3..c5 first (one step at each offset, down and up by turns); 126 changes
  in 16 decks.
At each change, on each of ck0 and ck180, the count of rising edges between the last settled edge before and the
first settled edge after, against the count that the code's step gives (python/stabaud/pi_change.py gives the
equations). Figures, for the grid and with the prefix window_ for the window scan:
- edges_lost_added: the sum over all changes and both outputs of |measured - expected| edges;
- edges_lost, edges_added: the edges missing (measured below expected) and the edges too many, summed;
- period_error_ps: the worst period between those edges off T by more than the code's step, over all changes and
  both outputs; period_error_down_ps, period_error_up_ps: the same over the down steps and over the up steps of
  the pairs across a quadrant boundary;
- changes: the number of code changes simulated;
and sampler_phase_32_ps, sampler_phase_31_ps: the probes' crossings, modulo the period.
The table of every change and output is written to pi_change_changes.txt in the run folder. Exits non-zero when any
simulation or reading fails.
"""
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from stabaud import pi_decks, pi_change, signoff_env  # noqa: E402

# ngspice runs at once: a quarter of the machine's cores, as pi_lin has them.
PARALLEL = signoff_env.share(0.25)
TABLE = "pi_change_changes.txt"


def print_figures(figures, prefix, ps):
    print(f"{prefix}edges_lost_added = {figures['edges_lost_added']}")
    print(f"{prefix}edges_lost = {figures['edges_lost']}")
    print(f"{prefix}edges_added = {figures['edges_added']}")
    print(f"{prefix}period_error_ps = {figures['period_error'] * ps:.1f}")
    print(f"{prefix}period_error_down_ps = {figures['period_error_down'] * ps:.1f}")
    print(f"{prefix}period_error_up_ps = {figures['period_error_up'] * ps:.1f}")
    print(f"{prefix}changes = {figures['changes']}")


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
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            probes = {code: pool.submit(pi_change.run, f"pi_change_probe_{code}",
                                        pi_change.probe_deck(code, header, netlist, period,
                                                             f"pi_change_probe_{code}.txt"), work)
                      for code in pi_change.WINDOW_PAIR}
            grid_jobs = [pool.submit(pi_change.run, f"pi_change_{n}",
                                     pi_change.deck(chunk, header, netlist, period, f"pi_change_{n}.txt"), work)
                         for n, chunk in enumerate(grid)]
            phases = {code: pi_change.sampler_phase(job.result(), vdd, period) for code, job in probes.items()}
            window_jobs = [pool.submit(pi_change.run, f"pi_change_window_{n}",
                                       pi_change.deck(chunk, header, netlist, period, f"pi_change_window_{n}.txt",
                                                      phases), work)
                           for n, chunk in enumerate(window)]
            grid_data = [job.result() for job in grid_jobs]
            window_data = [job.result() for job in window_jobs]
        results = [r for chunk, wave in zip(grid, grid_data) for r in pi_change.count_deck(wave, chunk, vdd, period)]
        window_results = [r for chunk, wave in zip(window, window_data)
                          for r in pi_change.count_deck(wave, chunk, vdd, period, phases)]
        figures = pi_change.figures(results)
        window_figures = pi_change.figures(window_results)
    except (pi_decks.BenchError, ValueError, OSError) as error:
        print(f"pi_change: {error}", file=sys.stderr)
        return 1
    order = {change: n for n, change in enumerate(pi_change.changes() + pi_change.window_changes())}
    with open(work / TABLE, "w") as handle:
        handle.write(f"sampler clock ({pi_change.SAMPLER_CLOCK}) rising crossing, modulo the period: "
                     + ", ".join(f"code {code} {phase * ps:.2f} ps" for code, phase in phases.items()) + "\n")
        handle.write("set change instant group output step_ps measured expected count_diff period_error_ps\n")
        for name, rows in (("grid", results), ("window", window_results)):
            for r in sorted(rows, key=lambda r: (order[r.change], r.output)):
                instant = (f"{r.change.instant}/{pi_change.INSTANTS}" if name == "grid"
                           else f"{r.change.instant:+d}ps")
                handle.write(f"{name} {r.change.start}>{r.change.end} {instant} {r.change.group} {r.output} "
                             f"{r.step * ps:.2f} {r.measured} {r.expected} {r.diff:+d} {r.period_error * ps:.1f}\n")
    print_figures(figures, "", ps)
    print_figures(window_figures, "window_", ps)
    for code, phase in phases.items():
        print(f"sampler_phase_{code}_ps = {phase * ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
