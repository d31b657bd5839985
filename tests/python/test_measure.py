"""Known answers and garbled inputs for the lane's measurements (python/stabaud/measure.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import measure  # noqa: E402
from stabaud.measure import MeasureError  # noqa: E402


def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1, one bit a step (the test's own generator, independent of the project's)."""
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=np.int8)


def clock(period, rise, stop, dt=1e-12, vdd=0.7, delay=0.0):
    """A trapezoidal clock 0..vdd: rising edge starting at delay + k * period, falling half a period later."""
    t = np.arange(0.0, stop, dt)
    phase = np.mod(t - delay, period)
    v = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return t, vdd * v


# ---- crossings


def test_crossings_of_a_ramp_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])


def test_crossings_are_rising_edges_only():
    # rise starts at 100 ps + k 250 ps and takes 20 ps: mid-supply at 110 ps + k 250 ps; falls at 235 ps.
    t, v = clock(250e-12, 20e-12, 1.2e-9, delay=100e-12)
    found = measure.crossings(t, v, 0.35)
    assert found == pytest.approx(110e-12 + 250e-12 * np.arange(5), abs=1e-15)


def test_crossing_level_matters():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.7 * t / 1e-9
    assert measure.crossings(t, v, 0.35) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.175) == pytest.approx([0.25e-9], abs=1e-18)


def test_hysteresis_counts_a_glitchy_edge_once():
    t = np.arange(8.0)
    v = np.array([0.0, 0.36, 0.34, 0.7, 0.7, 0.0, 0.7, 0.7])
    assert measure.crossings(t, v, 0.35).size == 3
    found = measure.crossings(t, v, 0.35, hysteresis=0.1)
    assert found == pytest.approx([0.35 / 0.36, 5.5])


def test_no_crossing_is_empty_and_at_least_raises():
    t = np.linspace(0, 1, 11)
    assert measure.crossings(t, np.full(11, 0.7), 0.35).size == 0
    with pytest.raises(MeasureError, match="ck2_p"):
        measure.crossings_at_least(t, np.full(11, 0.7), 0.35, 1, "ck2_p")


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_refuse_garbled_waveforms(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.35)


# ---- sampling and registering


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert measure.sample(t, v, [0.5, 1.25]) == pytest.approx([1.0, 1.5])
    for times in ([2.5], [], [np.nan]):
        with pytest.raises(MeasureError):
            measure.sample(t, v, times)


def test_register_reads_the_bus_with_d0_first():
    t = np.linspace(0, 2, 201)
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 0, 0]]
    lines = [np.where(t < 1, 0.7 * words[0][k], 0.7 * words[1][k]) for k in range(8)]
    got = measure.register(t, lines, [0.5, 1.5], 0.35, margin=0.07)
    assert got.bits.tolist() == words[0] + words[1]
    assert got.marginal == 0
    lines[3] = np.full_like(t, 0.36)
    assert measure.register(t, lines, [0.5, 1.5], 0.35, margin=0.07).marginal == 2


def test_register_refuses_missing_lines():
    with pytest.raises(MeasureError):
        measure.register(np.linspace(0, 1, 3), [], [0.5], 0.35)


# ---- alignment and errors


SENT = prbs7(700)


def test_perfect_stream_aligns_with_no_error():
    received = SENT[37:37 + 400].copy()          # received[r] = sent[r + 37]
    got = measure.align(received, SENT, range(0, 127), skip_sent=64)
    assert (got.shift, got.errors) == (37, 0)
    assert got.first == 64 - 37
    assert got.compared == 400 - got.first
    # at a wrong shift an m-sequence differs in 64 of every 127 bits
    assert got.runner_up > 0.45 * got.compared


def test_three_injected_errors_are_counted():
    received = SENT[20:20 + 400].copy()
    for r in (100, 101, 350):
        received[r] ^= 1
    got = measure.align(received, SENT, range(0, 127), skip_sent=64)
    assert (got.shift, got.errors) == (20, 3)


def test_errors_before_settling_are_not_counted():
    received = SENT[20:20 + 400].copy()
    received[10] ^= 1                             # sent index 30 < 64
    assert measure.align(received, SENT, range(0, 127), skip_sent=64).errors == 0


def test_inverted_stream_is_refused():
    received = 1 - SENT[20:20 + 400]
    with pytest.raises(MeasureError, match="does not follow"):
        measure.align(received, SENT, range(0, 127), skip_sent=64)


def test_random_stream_is_refused():
    received = np.random.default_rng(1).integers(0, 2, 400)
    with pytest.raises(MeasureError):
        measure.align(received, SENT, range(0, 127), skip_sent=64)


def test_two_periods_of_shift_are_ambiguous():
    received = SENT[20:20 + 300].copy()
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.align(received, SENT, [20, 147], skip_sent=0)


@pytest.mark.parametrize("received, sent", [
    ([], SENT),
    (SENT[:100], []),
    (np.array([0, 1, np.nan]), SENT),
    (np.array([0, 2, 1]), SENT),
])
def test_align_refuses_garbled_streams(received, sent):
    with pytest.raises(MeasureError):
        measure.align(received, sent, range(0, 10), skip_sent=0)


def test_align_refuses_when_nothing_is_compared():
    with pytest.raises(MeasureError):
        measure.align(SENT[:50], SENT[:60], [100, 200], skip_sent=0)


# ---- the conditioned eye


def eye_data(open_after_0, open_after_1, n=4000, seed=3):
    """Samples whose inner eye after a 0 and after a 1 are known exactly.

    After a previous 1 the ISI lifts everything by 120 mV, after a 0 it lowers it by 50 mV; the classes spread
    over 250 mV away from the eye, and one sample of each class sits exactly at the eye's edge.
    """
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, n + 1)
    prev, bits = bits[:-1], bits[1:]
    isi = np.where(prev == 1, 0.120, -0.050)
    half = np.where(prev == 1, open_after_1, open_after_0) / 2
    spread = rng.uniform(0, 0.250, n)
    x = isi + np.where(bits == 1, half + spread, -half - spread)
    for c in (0, 1):
        for b in (0, 1):
            k = np.nonzero((prev == c) & (bits == b))[0][0]
            x[k] = isi[k] + (half[k] if b else -half[k])
    return x, bits, prev


@pytest.mark.parametrize("after_0, after_1", [(0.100, 0.060), (0.060, 0.100)])
def test_eye_is_the_smaller_conditioned_opening(after_0, after_1):
    x, bits, prev = eye_data(after_0, after_1)
    eye = measure.conditioned_eye(x, bits, prev)
    assert eye.after_0 == pytest.approx(after_0, abs=1e-12)
    assert eye.after_1 == pytest.approx(after_1, abs=1e-12)
    assert eye.height == pytest.approx(0.060, abs=1e-12)
    assert sum(eye.counts) == x.size


def test_eye_without_the_condition_would_be_closed():
    # Unconditioned, the ISI of +120 / -50 mV closes what is open once the previous bit is known.
    x, bits, prev = eye_data(0.100, 0.060)
    assert x[bits == 1].min() - x[bits == 0].max() < 0
    assert measure.conditioned_eye(x, bits, prev).height > 0


def test_a_swapped_condition_is_caught():
    x, bits, prev = eye_data(0.100, 0.060)
    assert measure.conditioned_eye(x, bits, prev).height == pytest.approx(0.060, abs=1e-12)
    assert measure.conditioned_eye(x, prev, bits).height < 0
    # inverting the condition swaps which opening is called which (the known-answer test above pins them)
    swapped = measure.conditioned_eye(x, bits, 1 - prev)
    assert (swapped.after_0, swapped.after_1) == pytest.approx((0.060, 0.100), abs=1e-12)
    following = np.roll(bits, -1)
    assert measure.conditioned_eye(x, bits, following).height < 0


def test_an_inverted_sign_closes_the_eye():
    x, bits, prev = eye_data(0.100, 0.060)
    assert measure.conditioned_eye(-x, bits, prev).height < -0.06


def test_eye_refuses_garbled_or_empty_classes():
    x, bits, prev = eye_data(0.1, 0.1, n=50)
    with pytest.raises(MeasureError):
        measure.conditioned_eye(x[:-1], bits, prev)
    with pytest.raises(MeasureError):
        measure.conditioned_eye(np.where(np.arange(x.size) == 3, np.nan, x), bits, prev)
    with pytest.raises(MeasureError):
        measure.conditioned_eye([], [], [])
    with pytest.raises(MeasureError, match="after a 1"):
        measure.conditioned_eye(x[prev == 0], bits[prev == 0], prev[prev == 0])


def test_dfe_decisions_use_plus_alpha_after_a_one():
    x = np.array([0.03, 0.01, 0.01, -0.03, -0.01])
    prev = np.array([1, 1, 0, 0, 0])
    assert measure.dfe_decisions(x, prev, 0.02).tolist() == [1, 0, 1, 0, 1]


# ---- energy


def test_energy_of_a_constant_current():
    # 0.7 V, 2 mA drawn (ngspice: -2 mA through the source), 10 ns, 160 bits: 14 pJ / 160 = 87.5 fJ a bit.
    t = np.sort(np.concatenate([np.linspace(0, 20e-9, 301), [7.77e-9]]))
    got = measure.energy_per_bit(t, np.full(t.size, 0.7), np.full(t.size, -2e-3), 5e-9, 15e-9, 160)
    assert got == pytest.approx(87.5e-15, rel=1e-9, abs=0)


def test_energy_window_is_interpolated():
    # a current that steps from 0 to -1 mA at 10 ns: only the part of the window after the step counts.
    t = np.array([0.0, 10e-9, 10e-9 + 1e-15, 20e-9])
    i = np.array([0.0, 0.0, -1e-3, -1e-3])
    got = measure.energy_per_bit(t, np.full(4, 1.0), i, 5e-9, 15e-9, 1)
    assert got == pytest.approx(5e-12, rel=1e-6, abs=0)


def test_energy_sign_follows_the_source_convention():
    t = np.linspace(0, 1e-9, 11)
    assert measure.energy_per_bit(t, np.full(11, 0.7), np.full(11, 1e-3), 0, 1e-9, 1) < 0


@pytest.mark.parametrize("start, stop, bits", [(0, 2e-9, 1), (0.5e-9, 0.5e-9, 1), (0, 1e-9, 0)])
def test_energy_refuses_a_bad_window(start, stop, bits):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, np.full(11, 0.7), np.full(11, -1e-3), start, stop, bits)


def test_energy_refuses_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, np.full(10, 0.7), np.full(11, -1e-3), 0, 1e-9, 1)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, np.full(11, 0.7), np.full(11, np.nan), 0, 1e-9, 1)


# ---- samples attached to bits


def test_phase_samples_follow_the_words():
    # phase 1 edges every 250 ps from 70 ps; words registered every 500 ps from 1.0 ns.
    edges = 70e-12 + 250e-12 * np.arange(20)
    values = np.arange(20.0)
    words = 1.0e-9 + 500e-12 * np.arange(5)
    got = measure.phase_samples(edges, values, words, phase=1, back=2)
    # word 0 at 1.0 ns: the last edge before is 820 ps (index 3); back 2 puts bit 5 on index 2, bit 1 on 1.
    assert got.index[:4].tolist() == [1, 5, 9, 13]
    assert got.values[:4].tolist() == [1.0, 2.0, 3.0, 4.0]
    assert got.times[0] == pytest.approx(320e-12, abs=1e-18)


def test_phase_samples_skip_words_before_the_first_edge():
    edges = 70e-12 + 250e-12 * np.arange(20)
    got = measure.phase_samples(edges, np.zeros(20), [0.1e-9, 1.0e-9], phase=0, back=1)
    assert got.index.tolist() == [8, 12]


def test_phase_samples_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.phase_samples([], [], [1e-9], 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_samples([1e-10, 2e-10], [0.0], [1e-9], 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_samples([1e-10, 2e-10], [0.0, 0.0], [1e-9], 4, 1)


def test_decision_agreement_finds_the_right_offset():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 400)
    x = np.where(bits == 1, 0.1, -0.1) + 0.06 * (2 * np.roll(bits, 1) - 1)
    index = np.arange(1, 400)
    right = measure.PhaseSamples(index, index * 1.0, x[index])
    wrong = measure.PhaseSamples(index[:-1], index[:-1] * 1.0, x[index[1:]])
    assert measure.decision_agreement(right, bits, 0.06) == 1.0
    assert measure.decision_agreement(wrong, bits, 0.06) < 0.8


def test_decision_agreement_counts_the_window_only():
    """Samples outside the compared window (here all wrong) don't count; an empty window raises."""
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 400)
    x = np.where(bits == 1, 0.1, -0.1) + 0.06 * (2 * np.roll(bits, 1) - 1)
    x[:100] = np.where(bits[:100] == 1, -0.5, 0.5)     # settling: every decision there is wrong
    index = np.arange(1, 400)
    samples = measure.PhaseSamples(index, index * 1.0, x[index])
    assert measure.decision_agreement(samples, bits, 0.06, (100, 400)) == 1.0
    assert measure.decision_agreement(samples, bits, 0.06, (100, 250)) == 1.0
    assert measure.decision_agreement(samples, bits, 0.06) == pytest.approx(300 / 399)
    assert measure.decision_agreement(samples, bits, 0.06, (0, 100)) == 0.0
    with pytest.raises(MeasureError):
        measure.decision_agreement(samples, bits, 0.06, (200, 200))
    with pytest.raises(MeasureError):
        measure.decision_agreement(samples, bits, 0.06, (500, 600))


# ---- waveform_error: the model's waveform against a reference over a window

def test_waveform_error_known_answer():
    t = np.arange(0.0, 1e-9 + 1e-15, 1e-12)
    ref = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    model = ref + 0.01 * np.sign(np.sin(2 * np.pi * 1e9 * t))            # a 10 mV square error
    model[600] = ref[600] + 0.06                                        # and one 60 mV sample at 600 ps
    e = measure.waveform_error(t, ref, t, model, 100e-12, 900e-12)
    assert e.points == 801
    assert e.worst == pytest.approx(0.06, abs=1e-9) and e.at == pytest.approx(600e-12)
    assert e.rms == pytest.approx(np.sqrt((0.01 ** 2 * 800 + 0.06 ** 2) / 801), rel=0.02)
    # the sign: a model below the reference gives a negative worst
    e = measure.waveform_error(t, ref, t, ref - 0.02, 100e-12, 900e-12)
    assert e.worst == pytest.approx(-0.02) and e.rms == pytest.approx(0.02)


def test_waveform_error_interpolates_the_reference():
    # the reference on a coarse grid, the model on a fine one: a ramp is exact between the reference's samples
    t_ref = np.arange(0.0, 1e-9 + 1e-15, 10e-12)
    t_mod = np.arange(0.0, 1e-9 + 1e-15, 1e-12)
    e = measure.waveform_error(t_ref, 3e8 * t_ref, t_mod, 3e8 * t_mod, 0.0, 1e-9)
    assert e.rms == pytest.approx(0.0, abs=1e-12) and e.points == 1001


def test_waveform_error_refuses_bad_input():
    t = np.arange(0.0, 1e-9, 1e-12)
    v = np.zeros_like(t)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.waveform_error(t, v, t, v, 0.0, 2e-9)                    # the window beyond the waveforms
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.waveform_error(t, v, t, v, 10.2e-12, 10.4e-12)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.waveform_error(t, v, t, v, 5e-10, 1e-10)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.waveform_error(t, bad, t, v, 0.0, 5e-10)
    with pytest.raises(measure.MeasureError, match="values"):
        measure.waveform_error(t, v[:-1], t, v, 0.0, 5e-10)
