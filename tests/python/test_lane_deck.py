"""The lane's deck builder and its inputs: codes, the slice's port order, the power-up state, bad input."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from stabaud import lane_deck  # noqa: E402

import lane  # noqa: E402

GOOD = {"cs": 15, "alpha": 3, "dlev": 0, "dlev_neg": 0, "pii": 50, "piq": 2, "pia": 50}


def test_bits_of_is_lsb_first():
    assert lane_deck.bits_of(5, 4) == [1, 0, 1, 0]
    assert lane_deck.bits_of(8, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane_deck.bits_of(16, 4)
    with pytest.raises(ValueError):
        lane_deck.bits_of(-1, 4)


def test_codes_accepted_and_piq_wraps():
    assert lane_deck.check_codes(GOOD) == GOOD


@pytest.mark.parametrize("change", [
    {"cs": 16}, {"alpha": -1}, {"dlev_neg": 2}, {"pii": 64}, {"cs": True}, {"alpha": 2.0}, {"cs": "3"},
    {"piq": 3},                      # not pii + 16 (mod 64)
])
def test_codes_refused(change):
    with pytest.raises(ValueError):
        lane_deck.check_codes({**GOOD, **change})


def test_codes_missing_refused():
    codes = dict(GOOD)
    del codes["pia"]
    with pytest.raises(ValueError, match="pia"):
        lane_deck.check_codes(codes)


def test_slice_ports_follow_rx_slice():
    text = (ROOT / "circuits" / "rx_slice.spice").read_text()
    head = re.search(r"^\.subckt rx_slice (.*(?:\n\+.*)*)", text, re.M).group(1)
    ports = head.replace("\n+", " ").split()
    nodes = lane_deck.slice_ports(GOOD)
    assert len(nodes) == len(ports)
    # the pins that carry the same name in the bench and in the slice are in the same places
    for node, port in zip(nodes, ports):
        if node not in (lane_deck.PAD_P, lane_deck.PAD_N, lane_deck.SUPPLY_NODE, "0"):
            assert node == port


def test_power_up_state_scales_with_vdd():
    line = lane_deck.power_up_state(0.665)
    assert line.startswith(".ic ")
    assert "v(xdut.pi_in)=0.665" in line and "v(xdut.pi_ip)=0 " in line
    assert "v(xdut.s2n)=0.665" in line and "v(xdut.m2n)=0" in line
    assert len(line.split()) - 1 == len(lane_deck.POWER_UP)


def test_lane_deck_holds_the_parts(tmp_path):
    parts = lane_deck.Parts(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "c.spice",
                            tmp_path / "r.spice", tmp_path / "ch.spice")
    run = lane_deck.Run(gbps=16, vdd=0.7, stop=2e-9, step=1e-12, wrdata="w.txt")
    deck = lane_deck.lane_deck(parts, GOOD, [1, 0, 1, 1, 0, 0, 1, 0], run)
    assert deck.count(".include") == 5
    assert ".tran 1e-12 2e-09" in deck
    assert re.search(r"^xdut .* rx_slice$", deck, re.M)
    assert re.search(r"^\.ic v\(xdut\.pi_ip\)=0 ", deck, re.M)
    # cs = 15: all four Cs pins at vdd; alpha = 3: bits 0 and 1 only
    assert all(f"vcode_cs{k} code_cs{k} 0 {{vdd}}" in deck for k in range(4))
    assert "vcode_alpha1 code_alpha1 0 {vdd}" in deck and "vcode_alpha2 code_alpha2 0 0" in deck


def test_read_codes_missing_and_garbled(tmp_path):
    with pytest.raises(lane.LaneError, match="missing"):
        lane.read_codes(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("cs = = 3\n")
    with pytest.raises(lane.LaneError, match="not TOML"):
        lane.read_codes(bad)
    short = tmp_path / "short.toml"
    short.write_text("cs = 3\n")
    with pytest.raises(lane.LaneError, match="missing"):
        lane.read_codes(short)


def test_environment_refuses_missing(monkeypatch):
    for name in ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "GBPS", "WSCALE"]:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(lane.LaneError, match="SIGNOFF_HEADER"):
        lane.environment()


def test_environment_refuses_garbled_number(monkeypatch, tmp_path):
    f = tmp_path / "x.spice"
    f.write_text("* x\n")
    env = {"HEADER": f, "NETLIST": f, "DIR": tmp_path, "CORNER": "tt", "VDD": "0.7", "GBPS": "sixteen",
           "WSCALE": "1"}
    for name, value in env.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(lane.LaneError, match="GBPS"):
        lane.environment()
