"""Interpolator linearity bench (sign-off command bench of pi_slice, clkbuf and dt_latch).

Run as `python benches/pi_lin.py` from the project's root with SIGNOFF_HEADER (models, temperature and the
corner's .param lines, gbps among them), SIGNOFF_NETLIST (the leaf netlists, which must hold pi_slice, clkbuf
and dt_latch) and SIGNOFF_DIR (the run folder). Every figure comes from simulations of this corner run here.

Circuit of each deck: one pi_slice fed by the bench's quadrature clocks at gbps/4 GHz (0 to vdd square waves,
20 ps edges, through 50 ohm, Q a quarter period after I), its six code pins at DC levels through 1 kohm; out_p
and out_n each drive a clkbuf (ck0 and ck180), and each clkbuf drives five dt_latch clock pins, as in the
slice; every net between blocks carries cw_route for each block that it reaches, its driver included.

Decks (python/stabaud/pi_decks.py), at most PARALLEL ngspice runs at once (a quarter of the machine's cores):
- pins: one dt_latch with its clock pins driven rail to rail; the charge over the swing gives the
  capacitance of its clk and clkb pins at this corner (figures latch_clk_ff, latch_clkb_ff).
- code 0..63: the buffers' outputs loaded by five such pins each (three clk and two clkb on ck0, two and
  three on ck180) as capacitors, plus the routes. Five real latches cost about four times the
  interpolator's own simulation time, so the 64-code sweep takes their pins as measured.
- check: code 0 again with five real dt_latch cells on the buffers (their inputs 10 mV apart); the delay
  it gives, less the sweep's delay at code 0, is printed as latch_load_error_ps, and the buffer edges are
  taken from it.

The delay of a code is the time from the rising mid-supply crossing of cki_p at the interpolator's pin to
the rising mid-supply crossing of ck0, averaged over the cycles after settling. The figures follow
python/stabaud/pi_measure.py: reversals, step_max_ps, inl_ps (the specification's interpolator rows), and
step_min_ps, the interpolator's power at code 0 (its own supply), its output edges and the skew between
out_p rising and out_n falling, the buffer's edges and duty cycle. Exits non-zero when any simulation fails
or a figure can't be made.
"""
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from stabaud import pi_measure, signoff_env  # noqa: E402

# The decks, runner and readings are the library's (python/stabaud/pi_decks.py, which the block runs build on); the
# names are this module's too, for a script that loads the bench (python/stabaud/budget.py).
from stabaud.pi_decks import (CLK_ON_CK0, CODES, DONE, EDGE, FAILURE, LATCH_PORTS, LATCHES,  # noqa: E402,F401
                              MEASURE_CYCLES, R_CODE, R_SOURCE, SETTLE_CYCLES, STEP_PS, BenchError, code_deck,
                              corner_params, delay_of, edges_of, netlist_text, pin_capacitance, pin_deck, read, run,
                              subckt_ports)

# ngspice runs at once: as many as the machine has cores (8 of 8; on 2 cores, 2), those beyond a quarter of them (2
# of 8, the bench's count before) at nice signoff_env.EXTRA_NICE: in sign-off they take the cycles that the other
# benches leave, where the bench runs alone (a planted fault's run) they run as the others (signoff_env.Slots;
# python/stabaud/blockruns.py, JOBS, says why).
PARALLEL = signoff_env.share(1.0)
BASE = signoff_env.share(0.25)
# ps, the largest step of the 64 code decks (the pin and check decks run at STEP_PS, 1 ps), as the block runs sweep
# them (blockruns.PI_STEP_PS). 1 ps was kept on 2026-12-20, when 2 ps moved step_max_ps and inl_ps in their printed
# digits (tt 4.6638 / 0.5799 ps at 1 ps against 4.7091 / 0.5907 at 2 ps; Design failures, section The interpolator
# bench's step), and set to 2 ps for CI's cost (Design failures, section CI past its limit): on the circuit of
# 7a84a5c at tt, ss and ff, this bench at 2 ps (2026-12-24, on the header and netlists of the clean-clone CI run of
# 7a84a5c) against that run's 1 ps: reversals 0, 0 and 0, step_max_ps 4.4089 / 4.1679 / 6.0705 against 4.4417 /
# 4.1596 / 6.0816, inl_ps 0.3331 / 1.4289 / 1.1346 against 0.3460 / 1.4236 / 1.1404, step_min_ps 3.6800 / 1.2746 /
# 2.8308 against 3.6798 / 1.2802 / 2.8491: within 0.033 ps, against rows of 9 and 10 ps and 0 reversals; the code
# decks' CPU about halves.
CODE_STEP_PS = 2


def main():
    try:
        env = signoff_env.read(["HEADER", "NETLIST", "DIR"], files=("HEADER", "NETLIST"))
    except signoff_env.SignoffEnvError as error:
        print(f"pi_lin: {error}", file=sys.stderr)
        return 2
    header, netlist, work = env["header"], env["netlist"], Path(env["dir"]).resolve()
    ps = 1e12
    try:
        vdd, gbps = corner_params(header.read_text())
        text = netlist_text(netlist)
        for cell in ("pi_slice", "clkbuf", "dt_latch"):
            if subckt_ports(text, cell) is None:
                raise BenchError(f"{netlist} holds no .subckt {cell}")
        ports = subckt_ports(text, "dt_latch")
        if {p.lower() for p in ports} != LATCH_PORTS or len(ports) != len(LATCH_PORTS):
            raise BenchError(f"dt_latch ports {ports} are not {sorted(LATCH_PORTS)}")
        period = 4e-9 / gbps
        work.mkdir(parents=True, exist_ok=True)
        pins = pin_capacitance(run("pi_lin_pins", pin_deck(header, netlist, period, ports), work), vdd, period)
        slots = signoff_env.Slots(BASE, PARALLEL)

        def slotted(name, text):
            with slots.slot() as slot:
                return run(name, text, work, slot=slot)
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            check = pool.submit(slotted, "pi_lin_check", code_deck(0, header, netlist, period, ports=ports))
            jobs = {code: pool.submit(slotted, f"pi_lin_code{code}", code_deck(code, header, netlist, period, pins=pins,
                                                                     step_ps=CODE_STEP_PS))
                    for code in range(CODES)}
            data = {code: job.result() for code, job in jobs.items()}
            checked = check.result()
        delays = [delay_of(data[code], vdd, period) for code in range(CODES)]
        figures = pi_measure.linearity(delays, period, CODES)
        real = delay_of(checked, vdd, period)
        edges = edges_of(checked, vdd, period)
    except (BenchError, ValueError, OSError) as error:
        print(f"pi_lin: {error}", file=sys.stderr)
        return 1
    with open(work / "pi_lin_delays.txt", "w") as handle:
        handle.write("code delay_ps step_ps\n")
        for code in range(CODES):
            handle.write(f"{code} {figures['t'][code] * ps:.4f} {figures['steps'][code] * ps:.4f}\n")
    error = pi_measure.wrap_half(real - figures["t"][0], period)
    print(f"reversals = {figures['reversals']}")
    print(f"step_max_ps = {figures['step_max'] * ps:.4f}")
    print(f"inl_ps = {figures['inl'] * ps:.4f}")
    print(f"step_min_ps = {figures['step_min'] * ps:.4f}")
    print(f"delay_code0_ps = {figures['t'][0] * ps:.4f}")
    print(f"latch_clk_ff = {pins[0] * 1e15:.4f}")
    print(f"latch_clkb_ff = {pins[1] * 1e15:.4f}")
    print(f"latch_load_error_ps = {error * ps:.4f}")
    print(f"pi_power_uw = {edges['power'] * 1e6:.2f}")
    print(f"pi_out_rise_ps = {edges['pi_rise'] * ps:.3f}")
    print(f"pi_out_fall_ps = {edges['pi_fall'] * ps:.3f}")
    print(f"pi_skew_ps = {edges['skew'] * ps:.3f}")
    print(f"clkbuf_rise_ps = {edges['buf_rise'] * ps:.3f}")
    print(f"clkbuf_fall_ps = {edges['buf_fall'] * ps:.3f}")
    print(f"clkbuf_duty_pct = {edges['duty'] * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
