"""The pulses as the parameter file holds them (python/stabaud/blockruns.py, written_pulses): 1 ps samples up to
20 cm, every PULSE_WRITE_EVERY-th above, each still inside its window; every PULSE_WRITE_EVERY_LONG-th above LONG_CM;
a 60 cm and an 80 cm set under 1 MB, the products' g at the same step."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import blockruns as br  # noqa: E402

UI = 62.5e-12


def lossy_pulse(n, main=0.03, delay=3.95e-9, tau=40e-12, tail=0.02, tail_tau=1.0e-9):
    """A smooth pulse of a long channel: zero before the delay, a peak of about `main`, a slow tail that falls
    below 0.5 % of the main cursor well before the window's end."""
    t = np.arange(n) * br.PULSE_DT - delay
    u = np.clip(t, 0, None)
    peak = (u / tau) ** 2 * np.exp(2 - u / tau)          # 1 at u = 2 tau
    return main * (peak + tail * (1 - np.exp(-u / tau)) * np.exp(-u / tail_tau))


def front(values, step, t0):
    """values with the front end's items of a set of pulse_dt step: no products, the window centred at t0."""
    shape = br.front_shape(UI, step)
    values.update({"fe_win": 3, "vt_masks": br.fe.masks(), "vt_nu": shape["nu"], "vt_t0_cs": np.full(16, t0),
                   **{f"vt_cs{cs}": np.zeros(shape["masks"] * shape["nu"]) for cs in range(br.N_CS)},
                   "clk_mod": np.zeros(shape["mod"]), "xdc_cs": np.zeros(16)})
    return values


def eye(p, step):
    peak = np.argmax(p) * step
    return br.dfe_eye(front({"ui": UI, "pulse_dt": step, **{f"pulse_cs{cs}": p for cs in range(br.N_CS)}}, step,
                            peak), 3)[0]


def test_short_channel_keeps_every_sample():
    p = lossy_pulse(br.pulse_window(16, 20), delay=1.3e-9)
    got, dt = br.written_pulses({0: p, 1: 2 * p}, 20, UI)
    assert dt == br.PULSE_DT and np.array_equal(got[0], p) and np.array_equal(got[1], 2 * p)


def test_long_channel_keeps_every_second_sample():
    n = br.pulse_window(16, 60)
    p = lossy_pulse(n)
    got, dt = br.written_pulses({3: p}, 60, UI)
    assert br.PULSE_WRITE_EVERY == 2 and dt == 2e-12
    assert got[3].size == (n + 1) // 2 and np.array_equal(got[3], p[::2])
    # about the same eye from the 2 ps samples as from the 1 ps ones (the best phase is searched on the
    # samples' grid); the 2 ps samples taken as 1 ps ones squeeze the pulse in time and change it far more
    full = eye(p, br.PULSE_DT)
    assert eye(got[3], dt) == pytest.approx(full, abs=0.5e-3)
    assert abs(eye(got[3], br.PULSE_DT) - full) > 2e-3


def test_written_pulse_must_stay_inside_its_window():
    n = br.pulse_window(16, 60)
    late = lossy_pulse(n)
    late[-40:] = 0.01          # a sample above 0.5 % of the main cursor in the window's last UI
    with pytest.raises(br.BlockRunError, match="window is too short"):
        br.written_pulses({0: late}, 60, UI)


@pytest.mark.parametrize("len_cm, every, delay", [(60, 2, 3.95e-9), (80, 4, 5.25e-9)])
def test_a_long_set_is_under_1_mb(len_cm, every, delay):
    n = br.pulse_window(16, len_cm)
    pulses = {cs: lossy_pulse(n, main=0.02 + 0.002 * cs, delay=delay) for cs in range(br.N_CS)}
    written, dt = br.written_pulses(pulses, len_cm, UI)
    assert dt == every * br.PULSE_DT and np.array_equal(written[0], pulses[0][::every])

    def size(ps, step):
        values = {"ui": UI, "vdd": 0.7, "len_cm": float(len_cm), "pulse_dt": step, "pulse_n": len(ps[0]),
                  **{f"pulse_cs{cs}": ps[cs] for cs in range(br.N_CS)},
                  "xdc_cs": np.zeros(16), "noise_rms_cs": np.full(16, 1e-3), "clock_delay": 1e-10,
                  "cki_cross": 5e-12, "pi_delay_p": np.linspace(1e-11, 2.6e-10, 64),
                  "pi_delay_n": np.linspace(1.3e-10, 3.8e-10, 64), "latch_tsample": 5e-12,
                  "latch_aperture": 5e-12, "latch_offset": np.zeros(9), "dac_step": 2e-3, "dlev_step": 2e-3,
                  "latch_thr_ref": np.arange(9) * 0.03, "latch_thr": np.arange(9) * 0.03}
        front(values, step, delay + 80e-12)
        values["xdc_cs"] = np.zeros(16)
        return len(br.format_params(values, ["test"]).encode())

    assert size(written, dt) < 1_000_000 < size(pulses, br.PULSE_DT)


def test_written_pulses_unchecked_for_fitted_pulses():
    # a fitted pulse's last UIs hold the fit's error (the window's check is window_pulse's): check=False writes it
    p = np.zeros(2750)
    p[1400] = 0.2
    p[2740] = 0.01                                   # 5 % of the main cursor in the window's last UI
    with pytest.raises(br.BlockRunError, match="too short"):
        br.written_pulses({0: p}, 20, UI)
    got, dt = br.written_pulses({0: p}, 20, UI, check=False)
    assert dt == 1e-12 and np.array_equal(got[0], p)
