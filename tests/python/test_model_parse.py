"""Reading the model's printed figures (python/stabaud/model_run.py, parse_output) and its options: every
figure that a mode must print is there and a number, assertions of the model and of the logic are counted, the
loss-of-lock figures that every run ends with are there, in range and consistent, and a bad option is refused
before a run."""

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
lol = 0
lol_count = 0
lol_causes = 0
lol_first_us = -1.000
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


def test_trace_cs_gives_every_cs_the_run_held_once(tmp_path):
    trace = tmp_path / "t.txt"
    trace.write_text("# header\n0.0 15 38 0 16 0 0 0 1 0 0 0\n0.1 8 38 0 16 0 0 0 1 0 0 0\n"
                     "0.2 4 38 0 16 0 0 0 2 0 0 0\n0.3 8 38 0 16 0 0 0 2 0 0 0\n0.4 3 40 1 17 0 0 0 5 1 0 0\n")
    assert model_run.trace_cs(trace) == [3, 4, 8, 15]
    (tmp_path / "g.txt").write_text("0.0 x 38 0 16 0 0 0 1 0 0 0\n")
    with pytest.raises(model_run.ModelRunError, match="not numbers"):
        model_run.trace_cs(tmp_path / "g.txt")
    with pytest.raises(model_run.ModelRunError, match="missing"):
        model_run.trace_cs(tmp_path / "none.txt")


# ---- the loss of lock that every run ends with (STATUS.lol and the LOL register)

FLAGGED = (TRAIN_OK.replace("lol = 0", "lol = 1").replace("lol_count = 0", "lol_count = 1")
           .replace("lol_causes = 0", "lol_causes = 4").replace("lol_first_us = -1.000", "lol_first_us = 269.117"))


def test_lol_figures_read():
    figures, _, _ = model_run.parse_output(TRAIN_OK, "train")
    assert (figures["lol"], figures["lol_count"], figures["lol_causes"], figures["lol_first_us"]) == (0, 0, 0, -1)
    figures, _, _ = model_run.parse_output(FLAGGED, "train")
    assert figures["lol_count"] == 1 and figures["lol_first_us"] == pytest.approx(269.117)
    assert model_run.lol_text(figures["lol_causes"]) == "dLev"


@pytest.mark.parametrize("name", ["lol", "lol_count", "lol_causes", "lol_first_us"])
def test_a_missing_lol_line_fails(name):
    text = "\n".join(line for line in FLAGGED.splitlines() if not line.startswith(name + " "))
    with pytest.raises(model_run.ModelRunError, match=name):
        model_run.parse_output(text, "train")


@pytest.mark.parametrize("old, bad, match", [
    ("lol = 1", "lol = yes", "lol"),
    ("lol = 1", "lol = 2", "lol = 2"),
    ("lol_count = 1", "lol_count = -1", "lol_count"),
    ("lol_count = 1", "lol_count = 65536", "lol_count"),
    ("lol_count = 1", "lol_count = 1.5", "lol_count"),
    ("lol_causes = 4", "lol_causes = 16", "lol_causes"),
    ("lol_causes = 4", "lol_causes = 0", "without a cause"),
    ("lol_first_us = 269.117", "lol_first_us = -3", "lol_first_us"),
    ("lol_first_us = 269.117", "lol_first_us = 2x", "lol_first_us"),
])
def test_a_garbled_lol_line_fails(old, bad, match):
    with pytest.raises(model_run.ModelRunError, match=match):
        model_run.parse_output(FLAGGED.replace(old, bad), "train")


def test_lol_causes_and_status_must_agree_with_the_count():
    no_count = FLAGGED.replace("lol_count = 1", "lol_count = 0")
    with pytest.raises(model_run.ModelRunError, match="without a cause|without a count"):
        model_run.parse_output(no_count, "train")
    status_alone = no_count.replace("lol_causes = 4", "lol_causes = 0")
    with pytest.raises(model_run.ModelRunError, match="STATUS.lol set with no loss of lock counted"):
        model_run.parse_output(status_alone, "train")
    # a script may write flags_clear (count and causes to 0) while STATUS.lol stays until the next training
    script = status_alone.replace("train_us = 162.264\n", "")
    figures, _, _ = model_run.parse_output(script, "script")
    assert figures["lol"] == 1 and figures["lol_count"] == 0


def test_lol_text_names_each_cause_bit():
    assert model_run.lol_text(0) == "none"
    assert model_run.lol_text(1) == "frequency" and model_run.lol_text(2) == "votes"
    assert model_run.lol_text(8) == "checker errors" and model_run.lol_text(9) == "frequency, checker errors"
    for bad in (16, -1, 2.0, True, None):
        with pytest.raises(model_run.ModelRunError, match="lol_causes"):
            model_run.lol_text(bad)
