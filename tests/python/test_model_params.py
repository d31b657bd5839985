"""The model's parameter file reader (model/model_pkg.sv, read_params): a missing, repeated, short or garbled
item, a wrong count, a comment after the first item or a set taken on another channel length stops the run,
and the run names the item; a good file runs. A set without drift ramp ends (no drift_cs) runs every mode but
drift and +drift_share; an end item without drift_cs, for a code that drift_cs does not list, missing, garbled
or of the wrong count stops the run naming it; a drift run whose Cs has no ends stops naming the code. The
front end's items (fe_win, vt_masks, vt_nu, vt_t0_cs, vt_cs0..15, clk_mod, latch_thr_ref, latch_thr and the
ends of vt_cs, vt_t0_cs and the threshold table): missing, repeated, garbled, miscounted, out of order (an item
before the one that gives its count), a mask with an even count of bits, fewer than 3 bits, bits beyond the
window or given twice, a threshold table not rising strictly from 0, each stops the run naming it."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import blockruns, model_run  # noqa: E402
import model_helpers as mh  # noqa: E402


def lines():
    return mh.SYNTH.read_text().splitlines()


def run(binary, tmp_path, text, **kw):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(text) + "\n")
    return model_run.run_model(path, tmp_path, "codes", binary=binary, codes=dict(cs=15, alpha=0, pii=8),
                               bits=2000, **kw)


def edit(name, fn):
    out = []
    for line in lines():
        if line.split(" ", 1)[0] == name:
            line = fn(line)
            if line is None:
                continue
        out.append(line)
    return out


def test_good_file_runs(binary, tmp_path):
    got = run(binary, tmp_path, lines())
    assert got["bits"] == 2000 and got["eye_mv"] > 100


@pytest.mark.parametrize("name", ["dac_step", "pi_delay_n_end", "pulse_cs7", "latch_tsample", "noise_rms_cs",
                                  "pulse_cs7_start", "latch_offset_end", "drift_vdd", "fe_win", "vt_masks", "vt_nu",
                                  "vt_t0_cs", "vt_cs5", "clk_mod", "latch_thr_ref", "latch_thr", "vt_cs3_end",
                                  "vt_t0_cs_start", "latch_thr_ref_end", "latch_thr_start"])
def test_missing_item_names_it(binary, tmp_path, name):
    # an item that gives another's count, missing, is named where that other item comes
    with pytest.raises(model_run.ModelRunError, match=rf"(item {name} is missing|\(or {name} is missing\))"):
        run(binary, tmp_path, edit(name, lambda line: None))


def garbled(k, token):
    """An edit that puts `token` in place of a line's k-th word (value k - 2 of its item)."""
    def garble(line):
        parts = line.split()
        parts[k] = token
        return " ".join(parts)
    return garble


def test_garbled_value_names_it(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"item pi_delay_n: value 8 of 64 can't be read"):
        run(binary, tmp_path, edit("pi_delay_n", garbled(10, "12x")))


def test_wrong_count_names_it(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"item xdc_cs has count 15, expected 16"):
        run(binary, tmp_path, edit("xdc_cs", lambda line: line.replace("xdc_cs 16 ", "xdc_cs 15 ", 1)))


def test_short_line_stops(binary, tmp_path):
    # pulse_cs3 loses its last ten values: the reader meets the next item's name where a number should be
    def cut(line):
        return " ".join(line.split()[:-10])
    with pytest.raises(model_run.ModelRunError, match=r"item pulse_cs3: value \d+ of \d+ can't be read"):
        run(binary, tmp_path, edit("pulse_cs3", cut))


def test_repeated_item_stops(binary, tmp_path):
    text = lines()
    text.append([line for line in text if line.startswith("dlev_step ")][0])
    with pytest.raises(model_run.ModelRunError, match=r"item dlev_step given twice"):
        run(binary, tmp_path, text)


def test_comment_after_first_item_stops(binary, tmp_path):
    text = lines()
    text.insert(6, "# a comment among the items")
    with pytest.raises(model_run.ModelRunError, match=r"comment line after the first item"):
        run(binary, tmp_path, text)


def test_missing_file_stops(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"parameter file .* missing"):
        model_run.run_model(tmp_path / "none.txt", tmp_path, "train", binary=binary)


def test_other_length_stops(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"taken on 20 cm, the run asks for 40 cm"):
        run(binary, tmp_path, lines(), len_cm=40.0)
    assert run(binary, tmp_path, lines(), len_cm=20.0)["bits"] == 2000


def test_set_without_drift_ends_runs_codes_and_train(binary, tmp_path):
    path = mh.cut_ends(mh.SYNTH, tmp_path / "corner.txt")
    assert not blockruns.has_drift_ends(blockruns.read_params(path))
    full = model_run.run_model(mh.SYNTH, tmp_path / "full", "codes", binary=binary,
                               codes=dict(cs=8, alpha=20, pii=8), bits=2000)
    cut = model_run.run_model(path, tmp_path / "codes", "codes", binary=binary, codes=dict(cs=8, alpha=20, pii=8),
                              bits=2000)
    assert cut["bits"] == 2000 and cut["eye_mv"] == full["eye_mv"]           # the ends play no part here
    assert any("no drift ramp ends" in n for n in cut["notes"])
    assert not any("no drift ramp ends" in n for n in full["notes"])
    train = model_run.run_model(path, tmp_path / "train", "train", binary=binary)
    assert train["done"] == 1 and train["failed"] == 0 and train["assert_failures"] == 0


def test_set_without_drift_ends_stops_drift_and_a_share(binary, tmp_path):
    path = mh.cut_ends(mh.SYNTH, tmp_path / "corner.txt")
    with pytest.raises(model_run.ModelRunError, match=r"mode drift needs the drift ramp's ends; the parameter set "
                       r".* has none \(no drift_cs\)"):
        model_run.run_model(path, tmp_path / "drift", "drift", binary=binary, bits=20000)
    with pytest.raises(model_run.ModelRunError, match=r"\+drift_share needs the drift ramp's ends"):
        run(binary, tmp_path, path.read_text().splitlines(), drift_share=0.5)


def test_end_item_without_drift_cs_stops_naming_it(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"item drift_vdd comes before drift_cs \(or drift_cs is "
                       r"missing\)"):
        run(binary, tmp_path, edit("drift_cs", lambda line: None))
    text = [line for line in lines() if line.split(" ", 1)[0] not in ("drift_cs", "drift_vdd", "drift_temp")]
    with pytest.raises(model_run.ModelRunError, match=r"item pulse_cs0_start, a drift ramp end item, comes before "
                       r"drift_cs \(or drift_cs is missing\)"):
        run(binary, tmp_path, text)


def test_end_item_for_a_code_not_listed_stops_naming_it(binary, tmp_path):
    path = mh.cut_ends(mh.SYNTH, tmp_path / "part.txt", codes=[7, 8, 9])
    text = path.read_text().splitlines()
    text = [line.replace("pulse_cs8_end ", "pulse_cs10_end ", 1) for line in text]
    with pytest.raises(model_run.ModelRunError, match=r"item pulse_cs10_end: Cs 10 is not among drift_cs \(7 8 9\)"):
        run(binary, tmp_path, text)


def test_garbled_or_miscounted_end_items_name_them(binary, tmp_path):
    with pytest.raises(model_run.ModelRunError, match=r"item xdc_cs_start has count 15, expected 16"):
        run(binary, tmp_path, edit("xdc_cs_start", lambda line: line.replace("xdc_cs_start 16 ", "xdc_cs_start 15 ",
                                                                             1)))

    with pytest.raises(model_run.ModelRunError, match=r"item latch_offset_end: value 3 of 9 can't be read"):
        run(binary, tmp_path, edit("latch_offset_end", garbled(5, "1.2e-3x")))
    with pytest.raises(model_run.ModelRunError, match=r"item drift_cs: value 2 \(1\) is not a Cs code"):
        run(binary, tmp_path, edit("drift_cs", lambda line: line.replace("drift_cs 16 0 1 2 ", "drift_cs 16 0 1 1 ",
                                                                         1)))


def test_a_share_at_a_cs_without_ends_stops_naming_it(binary, tmp_path):
    path = mh.cut_ends(mh.SYNTH, tmp_path / "part.txt", codes=[7, 8, 9])
    assert blockruns.drift_codes(blockruns.read_params(path)) == [7, 8, 9]
    with pytest.raises(model_run.ModelRunError, match=r"\+drift_share at Cs 15, which has no drift ramp ends in the "
                       r"parameter set .* \(its drift_cs: 7 8 9\)"):
        run(binary, tmp_path, path.read_text().splitlines(), drift_share=0.5)
    got = model_run.run_model(path, tmp_path / "ok", "codes", binary=binary, codes=dict(cs=8, alpha=20, pii=8),
                              bits=2000, drift_share=0.5)
    assert got["drift_share"] == pytest.approx(0.5) and got["bits"] == 2000


def test_a_drift_whose_training_reaches_a_cs_without_ends_stops_naming_it(binary, tmp_path):
    # ends at Cs 14 and 15 only: the training starts from 14 (the highest code with ends, INIT's 12 having
    # none, none below it) and the adaptation's first probe is the middle of the range 0 .. 14, Cs 7 (the
    # bisection of adapt: ceil((-1 + 15) / 2)), which has none
    path = mh.cut_ends(mh.SYNTH, tmp_path / "part.txt", codes=[14, 15])
    with pytest.raises(model_run.ModelRunError, match=r"drift at Cs 7, which has no drift ramp ends in the "
                       r"parameter set .* \(its drift_cs: 14 15\)"):
        model_run.run_model(path, tmp_path / "drift", "drift", binary=binary, bits=20000)


@pytest.mark.parametrize("present, missing", [("latch_noise", "clock_jitter"), ("clock_jitter", "latch_noise")])
def test_decision_noise_comes_as_a_pair(binary, tmp_path, present, missing):
    with pytest.raises(model_run.ModelRunError, match=rf"item {missing} is missing \(latch_noise and clock_jitter"):
        run(binary, tmp_path, lines() + [f"{present} 1 1e-3"])


@pytest.mark.parametrize("item, match", [("latch_noise 1 -1e-3", "latch_noise = -0.001 V rms is not a noise"),
                                         ("latch_noise 2 1e-3 2e-3", "latch_noise has count 2, expected 1"),
                                         ("latch_noise 1 1e-3x", "latch_noise: value 0 of 1 can't be read")])
def test_decision_noise_garbled(binary, tmp_path, item, match):
    text = lines() + [item, "clock_jitter 1 2.5e-13"]
    with pytest.raises(model_run.ModelRunError, match=match):
        run(binary, tmp_path, text)


def test_decision_noise_pair_reads(binary, tmp_path):
    got = run(binary, tmp_path, lines() + ["latch_noise 1 6e-4", "clock_jitter 1 2.5e-13"])
    assert got["bits"] == 2000 and got["eye_mv"] > 100


def values_of(name):
    return [line for line in lines() if line.split(" ", 1)[0] == name][0].split()[2:]


def replaced(name, values):
    """An edit that gives item `name` these values (its count with them)."""
    return edit(name, lambda line: f"{name} {len(values)} " + " ".join(str(v) for v in values))


def masks_with(k, value):
    masks = values_of("vt_masks")
    masks[k] = str(value)
    return replaced("vt_masks", masks)


@pytest.mark.parametrize("text, match", [
    (lambda: masks_with(0, 15), r"item vt_masks: value 0 \(15\) has an even count of bits \(4\)"),
    (lambda: masks_with(3, 5), r"item vt_masks: value 3 \(5\) has fewer than 3 bits"),
    (lambda: masks_with(56, 128 + 7), r"item vt_masks: value 56 \(135\) has bits beyond the window's 7 \(fe_win 3\)"),
    (lambda: masks_with(9, int(values_of("vt_masks")[2])), r"item vt_masks: value 9 \(\d+\) repeats value 2"),
    (lambda: masks_with(1, "7.5"), r"item vt_masks: value 1 \(7.5\) is not a bitmask"),
    (lambda: replaced("vt_masks", values_of("vt_masks") + ["127"]), r"item vt_masks has count 58, expected 1..57"),
    (lambda: replaced("fe_win", [4]), r"item fe_win = 4: the model takes a window of 1..3 bits each side"),
    (lambda: replaced("vt_nu", [62]), r"item vt_nu = 62, expected floor\(ui / pulse_dt\) \+ 1 = 63"),
    (lambda: replaced("vt_cs4", values_of("vt_cs4")[:-1]), r"item vt_cs4 has count 3590, expected 3591"),
    (lambda: edit("vt_cs7_end", garbled(40, "2e-3e")), r"item vt_cs7_end: value 38 of 3591 can't be read"),
    (lambda: replaced("vt_t0_cs_end", values_of("vt_t0_cs_end")[:15]), r"item vt_t0_cs_end has count 15, expected 16"),
    (lambda: replaced("vt_t0_cs", ["-1e-12"] + values_of("vt_t0_cs")[1:]),
     r"item vt_t0_cs: value 0 \(-1e-12 s\) is not an instant of the pulse"),
    (lambda: replaced("clk_mod", values_of("clk_mod")[:-1]), r"item clk_mod has count 249, expected 250"),
    (lambda: replaced("clk_mod", ["0.2"] + values_of("clk_mod")[1:]),
     r"item clk_mod: value 0 \(0.2\) is not one latch's share of a load modulation"),
    (lambda: replaced("latch_thr_ref", ["1e-3"] + values_of("latch_thr_ref")[1:]),
     r"item latch_thr_ref: value 0 is 0.001, not 0"),
    (lambda: replaced("latch_thr_ref_start", values_of("latch_thr_ref_start")[:4] +
                      values_of("latch_thr_ref_start")[3:8]),
     r"item latch_thr_ref_start: value 4 \(\S+\) is not above the one before"),
    (lambda: replaced("latch_thr", values_of("latch_thr")[:8]), r"item latch_thr has count 8, expected 9"),
    (lambda: replaced("latch_thr_end", values_of("latch_thr_end") + ["0.3"]),
     r"item latch_thr_end has count 10, expected 9"),
])
def test_front_end_items_garbled_name_them(binary, tmp_path, text, match):
    with pytest.raises(model_run.ModelRunError, match=match):
        run(binary, tmp_path, text())


def test_front_end_items_out_of_order_name_them(binary, tmp_path):
    text = lines()
    masks = [line for line in text if line.startswith("vt_masks ")][0]
    moved = [line for line in text if not line.startswith("vt_masks ")]
    moved.insert(len(moved) - 1, masks)                    # after every vt_cs item
    with pytest.raises(model_run.ModelRunError, match=r"item vt_cs0 comes before vt_masks \(or vt_masks is missing\)"):
        run(binary, tmp_path, moved)
    ref = [line for line in text if line.startswith("latch_thr_ref ")][0]
    moved = [line for line in text if not line.startswith("latch_thr_ref ")] + [ref]
    with pytest.raises(model_run.ModelRunError, match=r"item latch_thr comes before latch_thr_ref \(or"):
        run(binary, tmp_path, moved)
    text.append([line for line in text if line.startswith("clk_mod ")][0])
    with pytest.raises(model_run.ModelRunError, match=r"item clk_mod given twice"):
        run(binary, tmp_path, text)


def test_front_end_end_item_for_a_code_not_listed_stops_naming_it(binary, tmp_path):
    path = mh.cut_ends(mh.SYNTH, tmp_path / "part.txt", codes=[7, 8, 9])
    text = [line.replace("vt_cs8_start ", "vt_cs11_start ", 1) for line in path.read_text().splitlines()]
    with pytest.raises(model_run.ModelRunError, match=r"item vt_cs11_start: Cs 11 is not among drift_cs \(7 8 9\)"):
        run(binary, tmp_path, text)
