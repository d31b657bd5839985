"""Whole runs of the model around the real logic on the synthetic parameter set: training ends in done with
no assertion failure, no loss of lock and a trace that ends in state done; the drift ramp moves the trained phase
the way the ramp's delays and pulses move, up from the start and down from the end, with its excursions (the
CDR's travel unwrapped across the interpolator's wrap) and its least margin, and counts its bits by decisions;
a loss of lock that the logic flags is read through the registers with its cause and time; the jitter tolerance
search prints each frequency, each trial with the loss of lock read after it."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402


def unwrapped_step(a, b):
    d = (b - a) % 64
    return d - 64 if d >= 32 else d


def test_train_ends_done(binary, tmp_path):
    r = model_run.run_model(mh.SYNTH, tmp_path, "train", binary=binary)
    assert r["done"] == 1 and r["failed"] == 0 and r["fail_step"] == 0
    assert 0 < r["train_us"] < 1500
    assert r["assert_failures"] == 0
    assert r["piq"] == (r["pii"] + 16) % 64
    rows = model_run.read_trace(r["trace"])
    assert rows[-1][8] == 5 and rows[-1][9] == 1          # state done, done flag
    first_done = next(row for row in rows if row[8] == 5)
    assert first_done[0] == pytest.approx(r["train_us"], abs=0.01)
    # then the words held in DONE (done_words, 2048 by default: 4.1 us) with its loop-state checks
    assert rows[-1][0] == pytest.approx(r["train_us"] + 2048 * 32 * 62.5e-12 * 1e6, abs=0.05)
    assert {row[8] for row in rows} >= {1, 2, 3, 4, 5}      # every training step passed through
    # no loss of lock read at the run's end (STATUS.lol and the LOL register)
    assert (r["lol"], r["lol_count"], r["lol_causes"], r["lol_first_us"]) == (0, 0, 0, -1)


DRIFT_FIGURES = ("drift_errors", "drift_bits", "drift_model_errors", "drift_model_bits", "drift_share_end",
                 "drift_done", "drift_span_cs", "drift_span_alpha", "drift_span_dlev", "drift_span_pii",
                 "drift_span_pia", "drift_margin_min_mv")


# The ramp's expected move leaves out the lock point's move with alpha along the synthetic pulse's edge, so it sits
# near its edge: on the synthetic set before its window products, clock load and threshold table the ramp up moved
# pii 7 codes (6 to 13; alpha 31 to 36) against the 2 to 6 that the ramp's delays alone give, and this case was a
# listed miss; with them the ramp up moves 6 codes and down 5 (both pass), at twice those products up 5 and down 7
# (down fails).
@pytest.mark.parametrize("direction, end, sign", [
    ("up", 1.0, 1),
    ("down", 0.0, -1)])
def test_drift_moves_phase_with_the_ramp(binary, tmp_path, direction, end, sign):
    # the synthetic ramp: interpolator delays 10 ps later at the start and 8 ps earlier at the end, the sampling
    # instant 14 ps then 10 ps (22 ps earlier from start to end), the pulses' main cursors 4 ps later then 3 ps
    # earlier (7 ps): the sampling instant 15 ps earlier against the eye from start to end, so the CDR moves pii
    # about 3.8 codes later going up, and as much earlier going down
    r = model_run.run_model(mh.SYNTH, tmp_path / direction, "drift", binary=binary, bits=400_000,
                            drift_dir=direction)
    assert r["done"] == 1 and r["assert_failures"] == 0
    assert all(name in r for name in DRIFT_FIGURES)
    assert r["drift_share_end"] == pytest.approx(end) and r["drift_done"] == 1
    assert r["drift_errors"] == 0 and r["drift_bits"] >= 399_000
    assert r["drift_model_errors"] == 0 and r["drift_model_bits"] >= 400_000      # by decisions, not link time
    assert r["train_us"] < r["drift_start_us"] < r["train_us"] + 1.0
    assert r["lol_count"] == 0 and r["lol"] == 0
    step = unwrapped_step(r["pii"], r["end_pii"])
    assert 2 <= sign * step <= 6
    assert abs(step) <= r["drift_span_pii"] <= abs(step) + 4
    assert r["drift_span_cs"] == 0                       # Cs is held in background
    # the least margin of the ramp: at most the margin at the codes it ended on, at the share it ended at
    codes = {k: r[f"end_{k}"] for k in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg")}
    there = model_run.run_model(mh.SYNTH, tmp_path / f"{direction}_codes", "codes", binary=binary, codes=codes,
                                bits=20_000, drift_share=end, noise=False)
    assert 0.5 * there["margin_mv"] < r["drift_margin_min_mv"] <= there["margin_mv"] + 0.5


def test_drift_span_of_pii_is_unwrapped_across_the_wrap(binary, tmp_path):
    # the bench clocks 3 ps later a us (from the release of reset) on top of the ramp: over the ramp's 2e6 bits
    # (125 us) 375 ps later, 96 interpolator codes (3.90625 ps a code on average) that the CDR takes back, less
    # the ramp's own 3.8 codes the other way: a travel of about 92 codes, more than one turn of the code's 64,
    # which a span of the wrapped code could not show
    r = model_run.run_model(mh.SYNTH, tmp_path, "drift", binary=binary, bits=2_000_000, pdrift_ps_us=3.0)
    assert r["done"] == 1 and r["assert_failures"] == 0 and r["drift_errors"] == 0
    assert 88 <= r["drift_span_pii"] <= 97
    assert abs(r["drift_span_pia"] - r["drift_span_pii"]) <= 4


def test_drift_dir_is_up_or_down(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match="drift_dir"):
        model_run.run_model(mh.SYNTH, tmp_path, "drift", binary=binary, bits=20_000, drift_dir="sideways")


def test_jtol_prints_every_frequency(binary, tmp_path):
    params = mh.with_decision_noise(mh.SYNTH, tmp_path)
    r = model_run.run_model(params, tmp_path, "jtol", binary=binary, rj_ui=0.01, jtol_steps=2,
                            jtol_mhz=[1, 3, 10, 40, 100])
    per_f = {k: v for k, v in r.items() if k.startswith("jtol_") and k.endswith("mhz_uipp")}
    assert set(per_f) == {f"jtol_{f}mhz_uipp" for f in (1, 3, 10, 40, 100)}
    # the worst over the specification's 1 to 40 MHz only
    assert r["jtol_uipp"] == pytest.approx(min(v for k, v in per_f.items() if k != "jtol_100mhz_uipp"))
    assert all(0 <= v <= r["jtol_cap_uipp"] for v in per_f.values())
    assert all(r[k.replace("_uipp", "_bits")] >= 262_144 for k, v in per_f.items() if v > 0)
    assert r["rj_ui"] == pytest.approx(0.01)
    assert r["latch_noise_mv"] == pytest.approx(0.6) and r["clock_jitter_ps_rms"] == pytest.approx(0.25)
    assert any("PRBS checker" in n for n in r["notes"])
    # every trial with the loss of lock read after it (at the next trial's start, the last one's at the search's
    # end), in the trials' order
    trials = [n.split(":")[0][5:] for n in r["notes"] if n.startswith("jtol ") and "UIpp:" in n]
    after = [n.split(":")[1][len(" after the trial at "):] for n in r["notes"] if n.startswith("jtol: after the trial")]
    assert trials and after == trials
    assert all("loss of lock: STATUS.lol " in n and "LOL count " in n for n in r["notes"]
               if n.startswith("jtol: after the trial"))
    # a tolerance above zero: the synthetic eye is open
    assert r["jtol_uipp"] > 0.1
    assert r["assert_failures"] == 0


def test_jtol_refuses_a_set_without_the_decision_noise(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match="latch_noise and clock_jitter"):
        model_run.run_model(mh.SYNTH, tmp_path, "jtol", binary=binary, rj_ui=0.01, jtol_mhz=[1, 2, 4, 10, 20])


def test_reset_after_done_trains_again(binary, tmp_path):
    r = model_run.run_model(mh.SYNTH, tmp_path, "train", binary=binary, reset_bit=0, reset_words=16)
    assert r["done"] == 1 and r["retrain_done"] == 1 and r["retrain_failed"] == 0
    assert 0 < r["retrain_us"] < 1500
    assert r["assert_failures"] == 0          # the codes' jump at the reset is no pii step


def test_script_phase_step_and_drift(binary, tmp_path):
    # +15 ps on the bench clocks: the sampling instants 15 ps later, so the CDR moves pii about 3.8 codes
    # earlier; a drift of 2 ps a us for 10,000 words (40 ps) moves it about 10 codes earlier, and it stays
    # there when the drift stops (no snap back)
    script = ["90000 status", "90001 phase_step 15", "100000 status", "100001 phase_drift 2",
              "110000 status", "110001 phase_drift 0", "120000 status", "120001 counters", "120010 end"]
    r = model_run.run_model(mh.SYNTH, tmp_path, "script", binary=binary, script=script)
    assert r["assert_failures"] == 0
    text = Path(r["log"]).read_text()
    pii = {int(w): int(p) for w, p in
           __import__("re").findall(r"status_at_(\d+): state \d+ done \d failed \d fail_step \d+ cs \d+ alpha \d+ "
                                    r"pii (\d+)", text)}
    assert -5 <= unwrapped_step(pii[90000], pii[100000]) <= -3
    assert -12 <= unwrapped_step(pii[100000], pii[110000]) <= -8
    assert abs(unwrapped_step(pii[110000], pii[120000])) <= 1
    assert "counters_at_120001: bits" in text


def test_prbs31_trains_and_counts(binary, tmp_path):
    # the transmitter and the checker both on PRBS31 (the checker resets to PRBS7: the harness sets CTRL bit 2)
    r = model_run.run_model(mh.SYNTH, tmp_path, "drift", binary=binary, prbs=31, bits=200_000)
    assert r["done"] == 1 and r["assert_failures"] == 0
    assert r["drift_errors"] == 0 and r["drift_bits"] >= 199_000


def test_train_and_eye(binary, tmp_path):
    train, eye = model_run.train_and_eye(mh.SYNTH, tmp_path, bits=20_000, binary=binary)
    for name in ("cs", "alpha", "pii", "pia", "dlev", "dlev_neg"):
        assert eye[name] == train[name]
    assert eye["bits"] == 20_000 and eye["errors"] == 0 and eye["eye_mv"] > 0


def test_script_counters_keep_mode_and_reads_are_numbered(binary, tmp_path):
    # mode 1 (train, then hold) and then mode 2 (frozen): the counters op writes CTRL back with the mode it had;
    # reading the same address twice gives two figures, numbered in order
    script = ["100 write 0 9", "300 counters", "310 read 0", "320 read 0", "330 read 1",
              "400 write 0 14", "500 counters", "510 read 0", "600 end"]
    r = model_run.run_model(mh.SYNTH, tmp_path, "script", binary=binary, script=script)
    assert r["assert_failures"] == 0
    assert r["read_a0_n1"] == 9 and r["read_a0_n2"] == 9         # mode 1 and bg_gate kept
    assert "read_a1_n3" in r and (r["read_a1_n3"] >> 8) & 0xF == 1  # STATUS: training (ACQ)
    assert r["read_a0_n4"] == 14                                   # frozen, PRBS31 select and bg_gate kept
    assert not any(k.startswith("read_") and not k.startswith("read_a") for k in r)


def test_a_loss_of_lock_is_read_with_its_cause_and_time(binary, tmp_path):
    # trained by word 100000 (200 us; test_script_phase_step_and_drift), then the bench clocks drift 3000 ps a us,
    # beyond the CDR's 1953 ppm: lol_mon flags one loss of lock, cause frequency (LOL bit 16: lol_causes bit 0),
    # within 10 us of the drift's start (Stabaud logic, section Loss of lock); STATUS.lol stays set to the run's end,
    # and the causes stay sticky (the checker's errors join the frequency's while the phase runs on: 9 on the
    # build of this test)
    script = ["100000 status", "100001 phase_drift 3000", "105000 status", "105001 end"]
    r = model_run.run_model(mh.SYNTH, tmp_path, "script", binary=binary, script=script)
    assert (r["lol"], r["lol_count"]) == (1, 1) and r["lol_causes"] & 1
    assert model_run.lol_text(r["lol_causes"]).startswith("frequency")
    start_us = 100001 * 32 * 62.5e-12 * 1e6
    assert start_us < r["lol_first_us"] < start_us + 10.0
    assert any(n.startswith("loss of lock: STATUS.lol seen set at") for n in r["notes"])
    assert any("1 flagged in the run (LOL count)" in n and "causes frequency" in n for n in r["notes"])
