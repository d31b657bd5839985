#!/usr/bin/env python3
"""Compare a block-run set's isolated-bit pulse, made through the channel's one-way form, with the same runs
through the channel itself.

    .venv/bin/python scripts/compare_pulse_lead.py FOLDER [--leads 7.5e-10 1.25e-9] [--work DIR]

FOLDER is a block-run folder (a lane or model bench run's blockruns/): its window_iso and window_minus decks and
waveforms (the window's check, an isolated bit at blockruns.WINDOW_CS, Cs 0: the longest tail), made through
channel_one_way with a lead (python/stabaud/blockruns.py, pulse_lead; the front end's fit runs go through it too,
one_way_lead). This script writes both decks again with the channel itself and the whole run's length (only the
channel's instance and the .tran stop change), and with each lead of --leads (the one-way channel at that lead,
the run that much shorter), runs them in DIR (default FOLDER/lead_check) with the same .spiceinit as ngspice.run,
makes the pulses with the block runs' own functions, and prints for each lead (the folder's own first) the main
cursor, the largest and the rms difference from the channel's pulse, and the runs' time points. It exits non-zero
when a deck, a run or a waveform is missing or fails.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import blockruns, ngspice  # noqa: E402

ONE_WAY = re.compile(r"^(xch \S+ \S+ \S+ \S+) channel_one_way (len_cm=\S+) lead=(\S+)$", re.M)
TRAN = re.compile(r"^\.tran (\S+) (\S+)$", re.M)


def deck_at(text, name, lead):
    """(the deck through the one-way channel at `lead`, or the channel itself at 0, its run as long in the
    transmitter's time and writing NAME.txt; the deck's own lead)."""
    one_way = ONE_WAY.findall(text)
    tran = TRAN.findall(text)
    if len(one_way) != 1 or len(tran) != 1:
        raise SystemExit(f"compare_pulse_lead: the deck has {len(one_way)} one-way channel lines and "
                         f"{len(tran)} .tran lines, not one of each")
    own = float(one_way[0][2])
    step, stop = tran[0]
    channel = "channel {}" if lead == 0 else f"channel_one_way {{}} lead={lead:.9g}"
    text = ONE_WAY.sub(lambda m: f"{m.group(1)} {channel.format(m.group(2))}", text)
    text = TRAN.sub(f".tran {step} {float(stop) + own - lead:.6g}", text)
    text, count = re.subn(r"^wrdata \S+", f"wrdata {name}.txt", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"compare_pulse_lead: the deck has {count} wrdata lines, not one")
    return text, own


def slicer(path):
    wave = ngspice.read_wrdata(path, ["time", "v(slp)", "v(sln)"])
    return np.asarray(wave["time"], float), np.asarray(wave["v(slp)"] - wave["v(sln)"], float)


def pulse_difference(one_way, whole, launch, n, lead):
    """(main cursor, largest |difference|, rms difference) of the pulses of two pairs of (t, x) runs, iso then
    minus: one_way through the one-way channel with `lead`, whole through the channel itself."""
    (ti, xi), (tm, xm) = (blockruns.from_lead(t, x, lead) for t, x in one_way)
    p = blockruns.pulse_response(ti, xi, tm, xm, launch, blockruns.PULSE_DT, n)
    (ti, xi), (tm, xm) = whole
    ref = blockruns.pulse_response(ti, xi, tm, xm, launch, blockruns.PULSE_DT, n)
    d = p - ref
    return float(ref.max()), float(np.max(np.abs(d))), float(np.sqrt(np.mean(d ** 2)))


def gbps_of(deck):
    m = re.search(r"^\* transmitter \S+: \d+ bits at (\S+) Gb/s", Path(deck).read_text(), re.M)
    if not m:
        raise SystemExit(f"compare_pulse_lead: {deck} names no transmitter rate")
    return float(m.group(1))


def check_leads(leads, gbps):
    """Each lead a whole number of the bench clocks' periods (4 UI): the one-way run's receiver sees the waveform
    lead sooner while its clocks keep their own time, so any other lead samples the pulse at another clock phase."""
    period = 4e-9 / gbps
    for lead in leads:
        if not lead > 0 or abs(lead / period - round(lead / period)) > 1e-6:
            raise SystemExit(f"compare_pulse_lead: lead {lead:g} s is not a whole number of clock periods "
                             f"({period * 1e12:.1f} ps at {gbps:g} Gb/s)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--leads", type=float, nargs="*", default=[], help="other leads to run, s")
    ap.add_argument("--work", help="where the runs made here go (default FOLDER/lead_check)")
    args = ap.parse_args(argv)
    folder = Path(args.folder).resolve()
    work = Path(args.work).resolve() if args.work else folder / "lead_check"
    work.mkdir(parents=True, exist_ok=True)
    cs = blockruns.WINDOW_CS
    decks = {}
    for kind in ("iso", "minus"):
        deck = folder / f"window_{kind}.cir"
        if not deck.is_file():
            raise SystemExit(f"compare_pulse_lead: {deck} is missing")
        decks[kind] = deck.read_text()
    check_leads(args.leads, gbps_of(folder / "window_iso.cir"))
    own = {deck_at(decks[kind], "x", 0)[1] for kind in decks}
    if len(own) != 1:
        raise SystemExit(f"compare_pulse_lead: the two runs have leads {sorted(own)}")
    own = own.pop()
    runs = {}
    for lead in [0.0, *args.leads]:
        pair = []
        for kind in ("iso", "minus"):
            name = f"window_{kind}_lead{lead * 1e12:.0f}ps"
            ngspice.run(deck_at(decks[kind], name, lead)[0], work, name)
            pair.append(slicer(work / f"{name}.txt"))
        runs[lead] = pair
    runs[own] = [slicer(folder / f"window_{kind}.txt") for kind in ("iso", "minus")]
    launch = blockruns.PULSE_LEAD_BITS * 1e-9 / gbps_of(folder / "window_iso.cir")
    n = int(round((runs[0.0][0][0][-1] - launch - 2e-12) / blockruns.PULSE_DT))
    for lead in [own, *args.leads]:
        main_v, worst, rms = pulse_difference(runs[lead], runs[0.0], launch, n, lead)
        mark = " (the folder's own)" if lead == own else ""
        print(f"cs {cs}: lead {lead * 1e12:.0f} ps{mark}, main cursor {main_v * 1e3:.3f} mV, pulse difference "
              f"largest {worst * 1e6:.1f} uV, rms {rms * 1e6:.2f} uV; time points {runs[lead][0][0].size} and "
              f"{runs[lead][1][0].size} (iso, minus), through the channel {runs[0.0][0][0].size} and "
              f"{runs[0.0][1][0].size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
