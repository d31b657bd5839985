"""make train's and make drift's script (scripts/train_length.py): the length's, offset's, data's and seed's
handling (in range, garbled), the choice of the committed parameter set taken at the length, the result line
(done with train_us and the codes, failed with the step), the drift's lines and the codes' excursions (a known
answer, pii unwrapped), and the refusals. The model run itself is replaced where the flow is tested (the model's own tests run
it)."""

import importlib.util
import shutil
from pathlib import Path

import pytest

import model_helpers as mh

ROOT = Path(__file__).resolve().parents[2]
SYNTH = mh.SYNTH
spec = importlib.util.spec_from_file_location("train_length", ROOT / "scripts" / "train_length.py")
tl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tl)

DONE = {"done": 1, "failed": 0, "fail_step": 0, "train_us": 447.83, "cs": 7, "alpha": 48, "pii": 5, "piq": 21,
        "pia": 8, "dlev": 81, "dlev_neg": 0, "link_us": 448.0, "assert_failures": 0, "assertions": [], "trace": "t.txt"}


def at_length(tmp_path, name, len_cm):
    path = tmp_path / name
    path.write_text(SYNTH.read_text().replace("len_cm 1 20\n", f"len_cm 1 {len_cm:g}\n", 1))
    return path


@pytest.mark.parametrize("text, value", [("30", 30.0), ("5", 5.0), ("80", 80.0), ("62.5", 62.5), (" 20 ", 20.0)])
def test_lengths_in_range(text, value):
    assert tl.length(text) == value


@pytest.mark.parametrize("text", ["4.9", "80.5", "0", "-30", "1e3"])
def test_lengths_out_of_range(text):
    with pytest.raises(tl.TrainError, match="a board length from 5 to 80 cm"):
        tl.length(text)


@pytest.mark.parametrize("text", ["30cm", "", "abc", "nan", "inf", None])
def test_garbled_lengths(text):
    with pytest.raises(tl.TrainError, match="length"):
        tl.length(text)


def test_committed_set_taken_at_the_length(tmp_path):
    tt = at_length(tmp_path, "model_params_tt.txt", 20)
    lossy = at_length(tmp_path, "model_params_tt_lossy.txt", 60)
    assert tl.committed_set("tt", 20, tmp_path) == tt
    assert tl.committed_set("tt", 60, tmp_path) == lossy
    assert tl.committed_set("tt", 30, tmp_path) is None      # none at 30 cm: block runs first
    assert tl.committed_set("ss", 20, tmp_path) is None      # none of that corner
    (tmp_path / "model_params_ss.txt").write_text("garbled\n")
    with pytest.raises(tl.TrainError, match="model_params_ss.txt"):
        tl.committed_set("ss", 20, tmp_path)
    # the project's own: tt at 20 cm and the lossy set at 80 cm
    assert tl.committed_set("tt", 20) == tl.CASES / "model_params_tt.txt"
    assert tl.committed_set("tt", 80) == tl.CASES / "model_params_tt_lossy.txt"


def test_result_lines():
    line = "done: train_us 447.8, cs 7, alpha 48, pii 5, piq 21, pia 8, dlev 81, dlev_neg 0"
    assert tl.result_line(DONE) == (line, 0)
    failed = dict(DONE, done=0, failed=1, fail_step=1, link_us=200.0)
    assert tl.result_line(failed) == ("failed: step 1 (ACQ) timed out at 200.0 us of link time", 1)
    assert tl.result_line(dict(failed, fail_step=4))[0].startswith("failed: step 4 (VERIFY)")
    with pytest.raises(tl.TrainError, match="not a step"):
        tl.result_line(dict(failed, fail_step=7))
    with pytest.raises(tl.TrainError, match="neither ended in done nor failed"):
        tl.result_line(dict(failed, failed=0))
    with pytest.raises(tl.TrainError, match="printed no done"):
        tl.result_line({"failed": 0})
    with pytest.raises(tl.TrainError, match="no train_us"):
        tl.result_line({k: v for k, v in DONE.items() if k != "train_us"})


def test_main_refuses_bad_arguments(tmp_path, capsys, monkeypatch):
    def no_run(*a, **k):
        raise AssertionError("no model run for a refused argument")
    monkeypatch.setattr(tl.model_run, "run_model", no_run)
    monkeypatch.setattr(tl, "make_set", no_run)
    for argv, why in ((["--len-cm", "81"], "from 5 to 80 cm"), (["--len-cm", "30 cm"], "not a number"),
                      (["--corner", "xx", "--len-cm", "30"], "no corner 'xx'"),
                      (["--len-cm", "30", "--params", str(at_length(tmp_path, "p.txt", 20))], "taken at 20 cm"),
                      (["--len-cm", "30", "--params", str(tmp_path / "none.txt")], "missing")):
        assert tl.main(argv) == 2
        assert why in capsys.readouterr().err


def test_main_trains_on_the_committed_set_or_makes_one(tmp_path, capsys, monkeypatch):
    runs = []

    def run_model(params, folder, mode, **options):
        runs.append((Path(params), Path(folder), mode, options))
        return DONE if options["len_cm"] == 20 else dict(DONE, done=0, failed=1, fail_step=2, link_us=700.0)

    made = at_length(tmp_path, "made.txt", 30)
    monkeypatch.setattr(tl.model_run, "run_model", run_model)
    monkeypatch.setattr(tl, "make_set", lambda corner, len_cm, jobs: made if (corner, len_cm) == ("tt", 30) else None)
    assert tl.main(["--len-cm", "20", "--folder", str(tmp_path / "a")]) == 0
    out = capsys.readouterr().out
    assert "parameter set: tests/cases/model_params_tt.txt" in out
    assert out.splitlines()[-1] == "done: train_us 447.8, cs 7, alpha 48, pii 5, piq 21, pia 8, dlev 81, dlev_neg 0"
    assert tl.main(["--len-cm", "30", "--folder", str(tmp_path / "b")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "failed: step 2 (ADAPT) timed out at 700.0 us of link time"
    assert [(r[0], r[2], r[3]) for r in runs] == [(tl.CASES / "model_params_tt.txt", "train",
                                                  {"len_cm": 20.0, "ppm": 0.0}),
                                                 (made, "train", {"len_cm": 30.0, "ppm": 0.0})]
    # an assertion of the model or the logic is an error, not a result
    monkeypatch.setattr(tl.model_run, "run_model",
                        lambda *a, **k: dict(DONE, assert_failures=1, assertions=["tb: x"]))
    assert tl.main(["--len-cm", "20", "--folder", str(tmp_path / "c")]) == 2
    assert "assertion" in capsys.readouterr().err



@pytest.mark.parametrize("text, value", [("0", 0.0), ("200", 200.0), ("-200", -200.0), ("1000", 1000.0), ("-7.5", -7.5)])
def test_offsets(text, value):
    assert tl.offset(text) == value


@pytest.mark.parametrize("text", ["1000.5", "-2000", "200ppm", "", "nan", "inf", None])
def test_bad_offsets(text):
    with pytest.raises(tl.TrainError, match="offset"):
        tl.offset(text)


def test_payloads():
    assert tl.payload("prbs", None) == ("prbs", None) and tl.payload("prbs", "") == ("prbs", None)
    assert tl.payload("random", "5") == ("random", 5) and tl.payload("random", " 0 ") == ("random", 0)
    for data, seed, match in (("prbs9", None, "prbs or random"), ("random", None, "needs a seed"),
                              ("random", "-1", "whole number"), ("random", "1.5", "whole number"),
                              ("random", "abc", "whole number"), ("random", str(2 ** 63), "whole number"),
                              ("prbs", "5", "random payload only")):
        with pytest.raises(tl.TrainError, match=match):
            tl.payload(data, seed)


def row(us, cs=7, alpha=40, pii=10, pia=14, dlev=60, neg=0):
    return (us, cs, alpha, pii, (pii + 16) % 64, pia, dlev, neg, 5, 1, 0, 0)


def test_spans_unwrap_and_start_after_training():
    rows = [row(100.0, cs=12, pii=40), row(300.0, pii=62, pia=60), row(310.0, pii=1, pia=2, alpha=43),
            row(320.0, pii=5, pia=6, dlev=3, neg=1), row(330.0, pii=60, pia=58)]
    got = tl.spans(rows, 300.0)
    # pii 62 -> 1 -> 5 -> 60 unwrapped: 62, 65, 69, 60: 9 codes; pia 60 -> 2 -> 6 -> 58: 60, 66, 70, 58: 12;
    # dlev 60, 60, -3, 60: 63; the row at 100 us (training) left out: Cs 7 only
    assert got == {"span_cs": 0, "span_alpha": 3, "span_dlev": 63, "span_pii": 9, "span_pia": 12}
    with pytest.raises(tl.TrainError, match="no row"):
        tl.spans(rows, 400.0)


def drift_figures(tmp_path, **extra):
    trace = tmp_path / "trace.txt"
    trace.write_text("# header\n" + "\n".join(" ".join(str(v) for v in r) for r in
                                              (row(1.0, cs=12), row(450.0, pii=3), row(460.0, pii=9))) + "\n")
    return {**DONE, "train_us": 447.83, "drift_errors": 2, "drift_bits": 10_000_128, "drift_model_errors": 3,
            "drift_model_bits": 9_999_488, "drift_share_end": 1.0, "trace": trace, "payload_random": 0, **extra}


def test_drift_lines_say_which_count(tmp_path):
    prbs = tl.drift_lines(drift_figures(tmp_path), "prbs")
    assert prbs[:2] == ["drift_errors = 2", "drift_bits = 10000128"] and "PRBS checker" in prbs[2]
    assert "span_pii = 6" in prbs and "span_cs = 0" in prbs
    rnd = tl.drift_lines(drift_figures(tmp_path, payload_seed=5, payload_random=1), "random")
    assert rnd[:3] == ["payload_seed = 5", "drift_errors = 3", "drift_bits = 9999488"]
    assert "the model against the bits sent" in rnd[3]
    assert tl.drift_lines(dict(DONE, done=0, failed=1), "prbs") == []


def test_main_drift_and_offset(tmp_path, capsys, monkeypatch):
    runs = []

    def run_model(params, folder, mode, **options):
        runs.append((mode, options))
        extra = {"payload_seed": options["payload_seed"]} if "payload_seed" in options else {}
        return drift_figures(tmp_path, **extra) if mode == "drift" else DONE
    monkeypatch.setattr(tl.model_run, "run_model", run_model)
    made = []

    def make_set(corner, len_cm, jobs, drift_ends=False):
        # the committed tt set holds no ramp ends: the drift asks for a set with them from block runs (here the
        # synthetic set, which has them); a training takes the committed set
        made.append((corner, len_cm, drift_ends))
        return mh.SYNTH
    monkeypatch.setattr(tl, "make_set", make_set)
    assert tl.main(["--drift", "--corner", "tt", "--data", "random", "--seed", "9", "--folder", str(tmp_path)]) == 0
    assert made == [("tt", 20.0, True)]
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "ppm = 0" and "payload_seed = 9" in out and out[-1].startswith("done: train_us 447.8")
    assert runs[-1] == ("drift", {"len_cm": 20.0, "ppm": 0.0, "bits": 10_000_000, "data": "random",
                                  "payload_seed": 9})
    assert tl.main(["--corner", "tt", "--len-cm", "20", "--ppm", "-200", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "ppm = -200" and runs[-1] == ("train", {"len_cm": 20.0, "ppm": -200.0})
    assert made == [("tt", 20.0, True)]
    for argv, why in ((["--drift", "--data", "random"], "needs a seed"),
                      (["--drift", "--data", "prbs7"], "prbs or random"),
                      (["--drift", "--data", "random", "--seed", "1e3"], "whole number"),
                      (["--drift", "--seed", "4"], "random payload only"),
                      (["--len-cm", "20", "--ppm", "fast"], "not a number of ppm"),
                      (["--len-cm", "20", "--data", "random", "--seed", "3"], "for the drift"),
                      (["--len-cm", "20", "--ppm", "1e4"], "from -1000 to 1000"),
                      ([], "a board length is needed")):
        n = len(runs)
        assert tl.main(argv) == 2
        assert why in capsys.readouterr().err and len(runs) == n
