"""Reading the model's printed figures (python/stabaud/model_run.py, parse_output) and its options: every
figure that a mode must print is there and a number, assertions of the model and of the logic are counted,
and a bad option is refused before a run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import model_run  # noqa: E402

TRAIN_OK = """note: model of the Stabaud lane
done = 1
failed = 0
fail_step = 0
cs = 15
alpha = 34
pii = 7
piq = 23
pia = 12
dlev = 70
dlev_neg = 0
train_us = 162.264
ppm = 0
payload_random = 0
model_slips = 0
link_us = 162.264
bits_simulated = 2596224
assert_failures = 0
- Verilator: cpu 1.3 s
"""


def test_train_figures_read():
    figures, notes, asserts = model_run.parse_output(TRAIN_OK, "train")
    assert figures["train_us"] == pytest.approx(162.264)
    assert figures["cs"] == 15 and isinstance(figures["cs"], int)
    assert figures["assert_failures"] == 0
    assert notes == ["model of the Stabaud lane"] and asserts == []


def test_missing_figure_raises():
    text = TRAIN_OK.replace("train_us = 162.264\n", "")
    with pytest.raises(model_run.ModelRunError, match="train_us"):
        model_run.parse_output(text, "train")


def test_train_us_not_needed_when_not_done():
    text = TRAIN_OK.replace("done = 1", "done = 0").replace("failed = 0", "failed = 1")
    text = text.replace("train_us = 162.264\n", "")
    figures, _, _ = model_run.parse_output(text, "train")
    assert figures["done"] == 0 and "train_us" not in figures


@pytest.mark.parametrize("bad", ["train_us = nan", "train_us = 16x", "train_us = ", "train_us = 1.2.3"])
def test_garbled_figure_raises(bad):
    with pytest.raises(model_run.ModelRunError, match="train_us"):
        model_run.parse_output(TRAIN_OK.replace("train_us = 162.264", bad), "train")


def test_figure_twice_raises():
    with pytest.raises(model_run.ModelRunError, match="twice"):
        model_run.parse_output(TRAIN_OK + "cs = 14\n", "train")


def test_assertions_counted():
    text = TRAIN_OK.replace("assert_failures = 0", "assert_failures = 2")
    text += "ASSERTION a_model_piq failed at 3.0 us: piq 1 is not pii 2 + 16\n"
    text += "ASSERTION a_model_pii_step failed at 4.0 us: pii moved from 3 to 9 in one word\n"
    text += ("[1000] %Error: stabaud_logic.sv:250: Assertion failed in TOP.model_top.u_logic: "
             "a_top_pii_step: pii moved from 3 to 9 in one word\n")
    figures, _, asserts = model_run.parse_output(text, "train")
    assert len(asserts) == 3
    assert figures["assert_failures"] == 3      # the model's two and the logic's one


def test_jtol_needs_five_frequencies_each_with_its_bits():
    base = TRAIN_OK + ("jtol_uipp = 0.49\njtol_cap_uipp = 4\njtol_ber = 1e-06\nrj_ui = 0.01\nnoise_rms_mv = 1.7\n"
                       "latch_noise_mv = 0.6\nclock_jitter_ps_rms = 0.25\n")
    four = base + "".join(f"jtol_{f}mhz_uipp = 0.5\njtol_{f}mhz_bits = 262144\n" for f in (1, 2, 4, 10))
    with pytest.raises(model_run.ModelRunError, match="4 frequencies"):
        model_run.parse_output(four, "jtol")
    figures, _, _ = model_run.parse_output(four + "jtol_40mhz_uipp = 0.49\njtol_40mhz_bits = 262144\n", "jtol")
    assert figures["jtol_uipp"] == pytest.approx(0.49)
    with pytest.raises(model_run.ModelRunError, match="jtol_40mhz_uipp printed without its bits"):
        model_run.parse_output(four + "jtol_40mhz_uipp = 0.49\n", "jtol")
    with pytest.raises(model_run.ModelRunError, match="clock_jitter_ps_rms"):
        model_run.parse_output((four + "jtol_40mhz_uipp = 0.49\njtol_40mhz_bits = 1\n").replace(
            "clock_jitter_ps_rms = 0.25\n", ""), "jtol")


def test_payload_seed_needed_with_a_random_payload():
    text = TRAIN_OK.replace("payload_random = 0", "payload_random = 1")
    with pytest.raises(model_run.ModelRunError, match="payload_seed"):
        model_run.parse_output(text, "train")
    figures, _, _ = model_run.parse_output(text + "payload_seed = 7\n", "train")
    assert figures["payload_seed"] == 7
    with pytest.raises(model_run.ModelRunError, match="ppm"):
        model_run.parse_output(TRAIN_OK.replace("ppm = 0\n", ""), "train")


@pytest.mark.parametrize("opts, match", [
    (dict(prbs=15), "prbs"),
    (dict(codes=dict(cs=16, alpha=0, pii=0)), "cs = 16"),
    (dict(codes=dict(cs=15, alpha=0)), "pii missing"),
    (dict(codes=dict(cs=15, alpha=0, pii=3, piq=3)), "piq"),
    (dict(bits=-5), "bits"),
    (dict(bits=1.5), "bits"),
    (dict(rj_ui="a"), "rj_ui"),
    (dict(colour=3), "unknown option"),
    (dict(data="prbs9"), "data"),
    (dict(payload_seed=3), "payload_seed is for data = random"),
    (dict(data="random", payload_seed=-1), "payload_seed"),
    (dict(data="random", payload_seed=1.5), "payload_seed"),
    (dict(ppm=1500), "ppm"),
    (dict(ppm="fast"), "ppm"),
    (dict(ppm=float("nan")), "ppm"),
])
def test_bad_options_refused(tmp_path, opts, match):
    params = tmp_path / "p.txt"
    params.write_text("ui 1 6.25e-11\n")
    mode = "codes" if "codes" in opts else "train"
    if mode == "codes" or "codes" in opts:
        pass
    with pytest.raises(model_run.ModelRunError, match=match):
        model_run.run_model(params, tmp_path, mode, binary=tmp_path / "none", **opts)


def test_read_trace(tmp_path):
    good = tmp_path / "t.txt"
    good.write_text("# header\n0.5 15 38 0 16 0 0 0 1 0 0 0\n1.0 15 38 1 17 1 3 0 1 0 0 0\n")
    rows = model_run.read_trace(good)
    assert len(rows) == 2 and rows[1][3] == 1
    bad = tmp_path / "b.txt"
    bad.write_text("0.5 15 38 0 16 0 0 0 1 0 0\n")
    with pytest.raises(model_run.ModelRunError, match="11 columns"):
        model_run.read_trace(bad)
    with pytest.raises(model_run.ModelRunError, match="missing"):
        model_run.read_trace(tmp_path / "none.txt")
