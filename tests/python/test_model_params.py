"""The model's parameter file reader (model/model_pkg.sv, read_params): a missing, repeated, short or garbled
item, a wrong count, a comment after the first item or a set taken on another channel length stops the run,
and the run names the item; a good file runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stabaud import model_run  # noqa: E402
import model_helpers as mh  # noqa: E402


@pytest.fixture(scope="module")
def binary():
    return model_run.build()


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


@pytest.mark.parametrize("name", ["dac_step", "pi_delay_n_end", "pulse_cs7", "latch_tsample", "noise_rms_cs"])
def test_missing_item_names_it(binary, tmp_path, name):
    with pytest.raises(model_run.ModelRunError, match=rf"item {name} is missing"):
        run(binary, tmp_path, edit(name, lambda line: None))


def test_garbled_value_names_it(binary, tmp_path):
    def garble(line):
        parts = line.split()
        parts[10] = "12x"
        return " ".join(parts)
    with pytest.raises(model_run.ModelRunError, match=r"item pi_delay_n: value 8 of 64 can't be read"):
        run(binary, tmp_path, edit("pi_delay_n", garble))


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
