"""Tests of the interpolator linearity arithmetic (python/stabaud/pi_measure.py) and of the interpolator
bench's own functions (python/stabaud/pi_decks.py, which benches/pi_lin.py runs: delay, edges, pin capacitance,
the code deck's step)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from stabaud import pi_decks as pi_lin  # noqa: E402
from stabaud import pi_measure as pm  # noqa: E402

T = 250e-12          # one period at 16 Gb/s, quarter rate
LSB = T / 64         # 3.906 ps


def ramp(offset=100e-12):
    """Ideal delays of codes 0..63, each folded into one period as a bench measures them."""
    return np.mod(offset + np.arange(64) * LSB, T)


# ---- known answers

def test_ideal_ramp():
    f = pm.linearity(ramp(), T)
    assert f["reversals"] == 0
    assert f["step_max"] == pytest.approx(3.90625e-12, abs=1e-16)
    assert f["step_min"] == pytest.approx(3.90625e-12, abs=1e-16)
    assert f["inl"] == pytest.approx(0, abs=1e-16)
    assert np.all(np.diff(f["t"]) > 0)              # unwrapped: grows through the fold at one period


def test_inserted_error_shows_exactly():
    d = ramp()
    d[20] += 9e-12                                  # one code 9 ps late
    f = pm.linearity(d, T)
    assert f["step_max"] == pytest.approx(LSB + 9e-12, abs=1e-16)
    assert f["step_min"] == pytest.approx(LSB - 9e-12, abs=1e-16)
    assert f["reversals"] == 1                      # 3.9 - 9 < 0
    # residuals are 0 except +9 ps at one code: offset 4.5 ps, INL 4.5 ps
    assert f["inl"] == pytest.approx(4.5e-12, abs=1e-16)


def test_inl_of_a_bow_and_a_factor_of_two():
    k = np.arange(64)
    bow = 8e-12 * np.sin(np.pi * k / 64)            # 0 at both ends, 8 ps in the middle
    f = pm.linearity(np.mod(50e-12 + k * LSB + bow, T), T)
    assert f["inl"] == pytest.approx(4e-12, rel=1e-3, abs=0)
    assert f["reversals"] == 0
    f2 = pm.linearity(np.mod(50e-12 + k * LSB + 2 * bow, T), T)
    assert f2["inl"] == pytest.approx(2 * f["inl"], rel=1e-3, abs=0)


def test_wrap_step_is_counted():
    d = ramp()
    d[63] += 3.5e-12                                # the last code late: the wrap step shrinks to 0.4 ps
    steps = pm.code_steps(pm.unwrap_delays(d, T), T)
    assert steps.size == 64
    assert steps[-1] == pytest.approx(LSB - 3.5e-12, abs=1e-16)
    d[63] += 1e-12                                  # now 0.6 ps early past code 0: a reversal at the wrap
    f = pm.linearity(d, T)
    assert f["reversals"] == 1
    assert f["steps"][-1] < 0


def test_stuck_interpolator_shows_one_huge_step():
    f = pm.linearity(np.full(64, 80e-12), T)
    assert f["reversals"] == 63                     # 63 zero steps
    assert f["step_max"] == pytest.approx(T, abs=1e-18)  # the whole period in the wrap step


# ---- swapped sign, order or edge

def test_reversed_code_order_gives_reversals():
    f = pm.linearity(ramp()[::-1], T)
    assert f["reversals"] >= 63


def test_falling_edge_is_not_a_rising_edge():
    t = np.linspace(0, 1e-9, 10001)
    v = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * t / T + 0.3))
    rise, fall = pm.crossings(t, v, 0.35, "rise"), pm.crossings(t, v, 0.35, "fall")
    assert rise.size and fall.size
    # the rising crossings are half a period away from the falling ones
    assert np.min(np.abs(rise[:, None] - fall[None, :])) == pytest.approx(T / 2, abs=2e-13)
    # measuring the falling edge instead of the rising one moves the delay by half a period
    ref = np.arange(0, 1e-9, T)
    d_rise = pm.cycle_delay(ref, rise, T)
    d_fall = pm.cycle_delay(ref, fall, T)
    assert abs(pm.wrap_half(d_fall - d_rise, T)) == pytest.approx(T / 2, abs=2e-13)


def test_crossing_of_a_known_ramp():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.2, 0.6, 0.7])
    assert pm.crossings(t, v, 0.35, "rise") == pytest.approx([13.75e-12], abs=1e-18)
    assert pm.crossings(t, v[::-1], 0.35, "fall") == pytest.approx([16.25e-12], abs=1e-18)
    assert pm.crossings(t, v, 0.35, "fall").size == 0


def test_cycle_delay_averages_across_the_fold():
    ref = np.arange(10) * T
    jitter = np.array([+0.5e-12, -0.5e-12] * 5)
    out = ref + jitter                              # delays of +0.5 and 249.5 ps: the mean is 0, not 125 ps
    d = pm.cycle_delay(ref, out, T)
    assert min(d, T - d) == pytest.approx(0, abs=1e-18)
    out2 = ref + 40e-12 + np.linspace(0, 2e-12, 10)
    assert pm.cycle_delay(ref, out2, T) == pytest.approx(41e-12, abs=1e-18)
    late = 40e-12 + np.mean(np.linspace(0, 2e-12, 10)[5:])
    assert pm.cycle_delay(ref, out2, T, t_from=5 * T) == pytest.approx(late, abs=1e-18)


# ---- a worst picked in both orders

def test_worst_step_in_both_orders():
    k = np.arange(64)
    # two unequal errors, the larger first in one turn and last in the other: the larger wins both times
    c = 100e-12 + k * LSB
    c[5] += 2e-12
    c[40] += 5e-12
    d = 100e-12 + k * LSB
    d[5] += 5e-12
    d[40] += 2e-12
    fc, fd = pm.linearity(np.mod(c, T), T), pm.linearity(np.mod(d, T), T)
    assert fc["step_max"] == pytest.approx(LSB + 5e-12, abs=1e-16)
    assert fd["step_max"] == pytest.approx(LSB + 5e-12, abs=1e-16)
    assert fc["step_min"] == pytest.approx(LSB - 5e-12, abs=1e-16)
    assert fd["step_min"] == pytest.approx(LSB - 5e-12, abs=1e-16)
    assert fc["inl"] == pytest.approx(2.5e-12, abs=1e-16)
    assert fd["inl"] == pytest.approx(2.5e-12, abs=1e-16)


def test_inl_picks_the_worst_side():
    k = np.arange(64)
    for sign in (+1, -1):
        d = 60e-12 + k * LSB
        d[30] += sign * 6e-12
        d[31] -= sign * 2e-12
        # residuals 0, +6, -2 (or mirrored): offset 2 ps, INL 4 ps either way
        assert pm.inl(d, T) == pytest.approx(4e-12, abs=1e-16)


def test_edge_time_of_a_known_ramp():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 50e-12, 0, 1) * 0.7  # 0 to 0.7 V in 50 ps
    assert pm.edge_time(t, v, 0.14, 0.56, "rise") == pytest.approx(30e-12, rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        pm.edge_time(t, v, 0.14, 0.56, "fall")


# ---- missing or garbled input

@pytest.mark.parametrize("bad", [[], [np.nan] * 64, list(ramp()[:63]), list(ramp()) + [0.0]])
def test_garbled_delays_raise(bad):
    with pytest.raises(ValueError):
        pm.linearity(bad, T)


def test_infinite_delay_raises():
    d = ramp()
    d[7] = np.inf
    with pytest.raises(ValueError):
        pm.linearity(d, T)


@pytest.mark.parametrize("period", [0, -T, np.nan, "x", None])
def test_bad_period_raises(period):
    with pytest.raises(ValueError):
        pm.linearity(ramp(), period)


def test_no_crossing_raises():
    t = np.linspace(0, 1e-9, 100)
    flat = np.full(100, 0.1)                         # never reaches mid-supply
    out = pm.crossings(t, flat, 0.35, "rise")
    assert out.size == 0
    with pytest.raises(ValueError):
        pm.cycle_delay(np.arange(4) * T, out, T)
    with pytest.raises(ValueError):
        pm.edge_time(t, flat, 0.14, 0.56, "rise")


def test_garbled_waveform_raises():
    t = np.linspace(0, 1e-9, 100)
    v = np.sin(t / 1e-10)
    with pytest.raises(ValueError):
        pm.crossings(t, v[:-1], 0.0)                 # lengths differ
    with pytest.raises(ValueError):
        pm.crossings([], [], 0.0)
    w = v.copy()
    w[50] = np.nan
    with pytest.raises(ValueError):
        pm.crossings(t, w, 0.0)
    with pytest.raises(ValueError):
        pm.crossings(t[::-1], v, 0.0)                # time runs backwards
    with pytest.raises(ValueError):
        pm.crossings(t, v, 0.0, "up")                # unknown edge


def test_output_before_any_reference_raises():
    with pytest.raises(ValueError):
        pm.cycle_delay([500e-12], [100e-12, 200e-12], T)


# ---- the bench's own functions (python/stabaud/pi_decks.py) on synthetic waveforms with known answers

VDD = 0.7
DT = 0.25e-12


def trapezoids(t, rises, rise, high, fall):
    """0..VDD pulses: rising mid-supply crossing at each of `rises`, linear edges of `rise` and `fall`
    (0-100 %), the falling mid-supply crossing `high` after the rising one."""
    v = np.zeros_like(t)
    for c in rises:
        v += np.clip((t - c + rise / 2) / rise, 0, 1) - np.clip((t - c - high + fall / 2) / fall, 0, 1)
    return VDD * v


def code_data(delay, skew=3e-12):
    """The code deck's vectors: t, v(cki_p), v(ck0), v(pio_p), v(pio_n), i(vpi).

    cki_p rises through mid-supply at 10 ps + k T (50 % duty, 20 ps edges); ck0 `delay` later, high for 0.4 T,
    25 ps rising and 40 ps falling edges (15 and 24 ps 20-80 %); pio_p rising 30 ps and falling 50 ps
    (18 and 30 ps 20-80 %), pio_n its complement falling through mid-supply `skew` after pio_p rises;
    the interpolator draws 1 mA from 0.7 V (0.7 mW)."""
    stop = (pi_lin.SETTLE_CYCLES + pi_lin.MEASURE_CYCLES + 0.9) * T
    t = np.arange(0, stop + DT / 2, DT)
    ref = 10e-12 + T * np.arange(-2, 8)
    out = ref + delay
    ckip = trapezoids(t, ref, 20e-12, T / 2, 20e-12)
    ck0 = trapezoids(t, out, 25e-12, 0.4 * T, 40e-12)
    pio_p = trapezoids(t, out - 30e-12, 30e-12, 0.5 * T, 50e-12)
    pio_n = VDD - trapezoids(t, out - 30e-12 + skew, 30e-12, 0.5 * T, 50e-12)
    return np.column_stack([t, ckip, ck0, pio_p, pio_n, np.full(t.size, -1e-3)])


@pytest.mark.parametrize("delay, expect", [(70e-12, 70e-12), (170e-12, 170e-12), (300e-12, 50e-12)])
def test_bench_delay_is_rising_to_rising(delay, expect):
    """A 40 % duty ck0 against a 50 % duty cki_p: the falling edge of either would move the delay by
    100 or 125 ps."""
    assert pi_lin.delay_of(code_data(delay), VDD, T) == pytest.approx(expect, abs=0.01e-12)


def test_bench_delay_without_an_output_edge_raises():
    data = code_data(70e-12)
    data[:, 2] = 0.1
    with pytest.raises(ValueError):
        pi_lin.delay_of(data, VDD, T)


def test_bench_edges_skew_duty_and_power():
    got = pi_lin.edges_of(code_data(70e-12), VDD, T)
    assert got["power"] == pytest.approx(0.7e-3, rel=1e-9)
    assert got["pi_rise"] == pytest.approx(18e-12, abs=0.01e-12)
    assert got["pi_fall"] == pytest.approx(30e-12, abs=0.01e-12)
    assert got["buf_rise"] == pytest.approx(15e-12, abs=0.01e-12)
    assert got["buf_fall"] == pytest.approx(24e-12, abs=0.01e-12)
    assert got["skew"] == pytest.approx(3e-12, abs=0.01e-12)
    assert got["duty"] == pytest.approx(0.4, abs=1e-4)
    assert pi_lin.edges_of(code_data(70e-12, skew=-2e-12), VDD, T)["skew"] == pytest.approx(-2e-12, abs=0.01e-12)


def pin_data(c_clk, c_clkb):
    """The pin deck's currents: clk driven 0 -> vdd, clkb vdd -> 0, as pin_deck's sources (edges of 20 ps,
    the first rise at T / 4), into capacitors c_clk and c_clkb."""
    t = np.arange(0, 4.25 * T + DT / 2, DT)
    rises = T / 4 + 10e-12 + T * np.arange(5)
    v = trapezoids(t, rises, 20e-12, T / 2, 20e-12)
    dv = np.gradient(v, t)
    return np.column_stack([t, c_clk * dv, -c_clkb * dv])


@pytest.mark.parametrize("c_clk, c_clkb", [(0.45e-15, 0.30e-15), (0.30e-15, 0.45e-15)])
def test_bench_pin_capacitance_is_charge_over_swing(c_clk, c_clkb):
    got = pi_lin.pin_capacitance(pin_data(c_clk, c_clkb), VDD, T)
    assert np.array(got) * 1e15 == pytest.approx([c_clk * 1e15, c_clkb * 1e15], rel=2e-3, abs=0)


def test_bench_pin_capacitance_refuses_nonsense():
    with pytest.raises(pi_lin.BenchError):
        pi_lin.pin_capacitance(pin_data(0.0, 0.3e-15), VDD, T)
    data = pin_data(0.45e-15, 0.3e-15)
    data[int(1.3 * T / DT), 1] = np.nan              # inside a measured window
    with pytest.raises(pi_lin.BenchError):
        pi_lin.pin_capacitance(data, VDD, T)


def test_code_deck_step_and_the_benchs_own():
    deck = pi_lin.code_deck(5, "h.spice", "n.spice", T, pins=(4e-15, 4e-15))
    assert f"tran {pi_lin.STEP_PS:g}p " in deck and "wrdata code5.txt " in deck
    assert "tran 2p " in pi_lin.code_deck(5, "h.spice", "n.spice", T, pins=(4e-15, 4e-15), step_ps=2)
    sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
    import pi_lin as bench
    assert bench.code_deck is pi_lin.code_deck and bench.CODE_STEP_PS in (1, 2)


def test_code_state_holds_the_code_on_every_node_of_the_code_path():
    state = dict(pi_lin.code_state(37))                 # 100101: bits 0, 2, 5 high
    assert len(state) == len(pi_lin.code_state(37)) == 6 * (2 * 7 + 3 * 6 + 3) + 12
    for side in "abelm":
        assert state[f"k{side}0"] == 1 and state[f"k{side}0b"] == 0 and state[f"k{side}1"] == 0
        assert state[f"m{side}2"] == 1 and state[f"mb{side}2"] == 0 and state[f"s{side}5"] == 0
        assert state[f"k{side}3"] == 0 and state[f"k{side}3b"] == 1
    assert state["ta1"] == 0 and state["tb5"] == 1 and "te0" not in state   # two rails on A and B only
    assert [state[f"da{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 1] == [state[f"kc{i}"] for i in range(6)]
    assert all(state[f"xe{i}"] == 0 for i in range(6))
    assert state["eq"] == state["kq"] == state["ld"] == 1 and state["eqb"] == state["ldb"] == state["kqb"] == 0
    assert dict(pi_lin.code_state(26))["kl0"] == 0 and dict(pi_lin.code_state(26))["kl1"] == 1
    assert dict(pi_lin.code_state(26))["km0b"] == 1 and dict(pi_lin.code_state(26))["mm1"] == 1


def test_code_state_refuses_a_code_outside_the_64():
    for bad in (-1, 64, 5.0, True, "5", None):
        with pytest.raises(pi_lin.BenchError):
            pi_lin.code_state(bad)


def test_code_deck_starts_the_code_path_at_its_code():
    deck = pi_lin.code_deck(5, "h.spice", "n.spice", T, pins=(4e-15, 4e-15))
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1 and ic[0] == pi_lin.code_state_ic(5, "xpi")
    assert "v(xpi.ka0)={vdd}" in ic[0] and "v(xpi.ka1)=0 " in ic[0] and "v(xpi.ke2)={vdd}" in ic[0]
    assert deck.index(".ic ") < deck.index(".control")
