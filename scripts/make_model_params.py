#!/usr/bin/env python3
"""Make a model parameter file at one corner from the block runs (python/stabaud/blockruns.py, write_params).

    .venv/bin/python scripts/make_model_params.py [--corner tt] [--len-cm 20] [--out FILE] [--dir FOLDER]
                                                  [--jobs 2] [--check-closed] [--cs-step 1] [--pi-end-step 4]
                                                  [--wscale 1] [--no-drift-ends] [--no-linearity]

It writes the corner's header the way sign-off writes a command bench's SIGNOFF_HEADER (the process's model
card, `.option seed=1`, `.temp`, `.param vdd` and the corner's parameters from signoff/stabaud.limits.toml) and
a netlist of the leaf netlists in build/netlist/ (make netlist) for the cells of signoff/stabaud.toml (their
text copied, as sign-off's cells.spice), runs the block runs in FOLDER (default build/model_params/CORNER[_LENcm]) and copies the
parameter file to FILE (default tests/cases/model_params_CORNER.txt, or model_params_CORNER_lossy.txt for a
channel other than 20 cm) with lines at its top that say how it was made.

--wscale W: every wire load scaled by W, as sign-off writes the header of a row with `at = {wscale = W}` (the
corner's `.param wscale` line says W instead of the corner's 1, and the block runs' env carries W as sign-off's
SIGNOFF_WSCALE does); 2 is the slow corner's stand-in for a layout. Other than 1, the defaults of FOLDER and FILE
take a `_wscale<W>` suffix.

Without --no-drift-ends the set holds the drift ramp's ends for every Cs code (blockruns.write_params: the
corner's block runs, then write_drift_params at both ends of the ramp). --no-drift-ends: the corner's set alone,
with no runs at the ramp's ends (write_params drift_ends=False: the model's train, codes and bathtub modes take
it, its drift mode refuses it). --no-linearity: the linearity run (a diagnostic, no item comes from it) is left
out. Both save simulation time for a set that only trains, as scripts/train_length.py and the lossy channel's
set make.

--check-closed: fail unless the DFE-conditioned inner eye (one tap, PRBS7 through the model's front end V(t):
the pulses, xdc and the products, blockruns.dfe_eyes; the best sampling phase) is closed at every Cs code: the
check of the lossy channel that no Cs and alpha can equalise. Without it the eyes are printed only.
"""

import argparse
import datetime
import os
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from stabaud import blockruns, ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "stabaud.limits.toml"
CONFIG = ROOT / "signoff" / "stabaud.toml"


KIT = "asap7"                   # the kit whose model cards write_header includes
PROCESSES = ("tt", "ss", "ff")  # its model cards: 7nm_TT.pm, 7nm_SS.pm, 7nm_FF.pm


def corner_entry(name, limits=LIMITS):
    """The corner's entry of the limits file (name, process, vdd, temp, params); SystemExit with the reason for
    a missing or unreadable file, a kit other than KIT, a corner the file does not have, or a process that has no
    model card."""
    limits = Path(limits)
    where = limits.relative_to(ROOT) if limits.is_relative_to(ROOT) else limits.name
    try:
        with open(limits, "rb") as f:
            table = tomllib.load(f)
    except FileNotFoundError:
        raise SystemExit(f"make_model_params: {where} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"make_model_params: {where} can't be read: {error}") from None
    if table.get("kit") != KIT:
        raise SystemExit(f"make_model_params: {where} names the kit {table.get('kit')!r}; the corner's header "
                         f"is written for {KIT} only")
    corners = [entry for entry in table.get("corner", []) if isinstance(entry, dict)]
    for entry in corners:
        if entry.get("name") == name:
            missing = [k for k in ("process", "vdd", "temp", "params") if k not in entry]
            if missing:
                raise SystemExit(f"make_model_params: corner {name} in {where} has no {', '.join(missing)}")
            if entry["process"] not in PROCESSES:
                raise SystemExit(f"make_model_params: corner {name}: process {entry['process']!r} has no model "
                                 f"card in {KIT} (one of {', '.join(PROCESSES)})")
            return entry
    known = ", ".join(str(entry.get("name")) for entry in corners) or "none"
    raise SystemExit(f"make_model_params: no corner {name!r} in {where} (its corners: {known})")


def corner_params(entry, wscale=None):
    """The corner's .param values, wscale replaced where one is given (sign-off's `at = {wscale = W}`: the
    header's wscale line says W, in the corner's own place in the list)."""
    params = dict(entry["params"])
    if wscale is not None:
        if "wscale" not in params:
            raise SystemExit(f"make_model_params: corner {entry['name']} has no wscale parameter to set")
        params["wscale"] = wscale
    return params


def write_header(folder, entry, wscale=None):
    pdk = ngspice.pdk_root()
    lines = [f"* {entry['name']}" + ("" if wscale is None else f", wscale {wscale:g}"),
             f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value:g}" if key == "wscale" and wscale is not None else f".param {key}={value}"
              for key, value in corner_params(entry, wscale).items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(folder):
    with open(CONFIG, "rb") as f:
        cells = tomllib.load(f)["library"]["cells"]
    files = [ROOT / "build" / "netlist" / f"{c}.spice" for c in cells]
    missing = [str(p.relative_to(ROOT)) for p in files if not p.is_file()]
    if missing:
        raise SystemExit(f"make_model_params: {', '.join(missing)} missing (make netlist)")
    # the text itself, not .include lines: build/netlist/ may be rebuilt while the runs go on
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(p.read_text() for p in files))
    return path, cells


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--len-cm", type=float, default=20.0)
    ap.add_argument("--out")
    ap.add_argument("--dir")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--check-closed", action="store_true")
    ap.add_argument("--cs-step", type=int, default=1, help="pulses and noise at every Nth Cs code and 15 (default 1)")
    ap.add_argument("--pi-end-step", type=int, default=blockruns.PI_END_STEP,
                    help="interpolator codes simulated at the drift ramp's ends: every Nth")
    ap.add_argument("--wscale", type=float, default=None,
                    help="wire loads scaled by this (the corner's wscale, 1, by default; 2 stands in for a layout)")
    ap.add_argument("--no-drift-ends", action="store_true", help="no drift ramp end runs or items")
    ap.add_argument("--no-linearity", action="store_true", help="no linearity run (a diagnostic)")
    args = ap.parse_args(argv)
    if args.wscale is not None and not (args.wscale > 0 and args.wscale < 100):
        ap.error(f"--wscale {args.wscale:g}: expected a positive scale below 100")

    lossy = abs(args.len_cm - 20.0) > 1e-9
    suffix = f"_{args.len_cm:g}cm" if lossy else ""
    entry = corner_entry(args.corner)
    wscale = corner_params(entry, args.wscale)["wscale"]
    wires = "" if args.wscale is None or args.wscale == entry["params"]["wscale"] else f"_wscale{args.wscale:g}"
    folder = Path(args.dir or ROOT / "build" / "model_params" / f"{args.corner}{suffix}{wires}").resolve()
    out = Path(args.out or ROOT / "tests" / "cases" /
               f"model_params_{args.corner}{'_lossy' if lossy else ''}{wires}.txt").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = write_header(folder, entry, args.wscale)
    netlist, cells = write_netlist(folder)
    env = {"header": header, "netlist": netlist, "dir": folder, "corner": args.corner, "vdd": entry["vdd"],
           "temp": entry["temp"], "process": entry["process"], "gbps": entry["params"]["gbps"],
           "wscale": wscale}
    try:
        path = blockruns.write_params(env, folder, len_cm=args.len_cm, jobs=args.jobs, cs_step=args.cs_step,
                                      pi_end_step=args.pi_end_step, drift_ends=not args.no_drift_ends,
                                      linearity=not args.no_linearity)
        params = blockruns.read_params(path)
        eyes = blockruns.dfe_eyes(params)
    except blockruns.BlockRunError as error:
        print(f"make_model_params: failed: {error}", file=sys.stderr)
        return 1
    details = (folder / "blockruns_details.txt").read_text()
    print(details, end="")
    if not args.no_drift_ends:
        print((folder / "blockruns_drift_details.txt").read_text(), end="")
    print("DFE-conditioned inner eye (one tap, PRBS7 through the model's front end V(t), best phase), mV: " +
          " ".join(f"cs{cs} {eye * 1e3:.1f}" for cs, eye in enumerate(eyes)))
    command = "scripts/make_model_params.py --corner " + args.corner + (f" --len-cm {args.len_cm:g}" if lossy else "")
    command += f" --wscale {args.wscale:g}" if args.wscale is not None else ""
    command += (f" --cs-step {args.cs_step}" if args.cs_step != 1 else "") + \
        (f" --pi-end-step {args.pi_end_step}" if args.pi_end_step != blockruns.PI_END_STEP else "")
    command += (" --no-drift-ends" if args.no_drift_ends else "") + (" --no-linearity" if args.no_linearity else "")
    top = [f"# Generated by {command} on {datetime.date.today().isoformat()} "
           "(block runs of python/stabaud/blockruns.py); do not edit by hand, run it again.",
           f"# Netlists: build/netlist/ schematics of {', '.join(cells)}; header as sign-off writes it for "
           f"corner {args.corner}" + (f" with wscale {wscale:g}." if args.wscale is not None else "."),
           "# DFE-conditioned inner eye from this front end (one tap, PRBS7, best phase), mV: " +
           " ".join(f"{eye * 1e3:.1f}" for eye in eyes)]
    if args.check_closed:   # before the file is written: a set that fails its check replaces nothing
        open_codes = [cs for cs, eye in enumerate(eyes) if eye > 0]
        if open_codes:
            print(f"make_model_params: the eye is open at Cs {open_codes}: the channel is not too lossy; "
                  f"{out.name} left as it was (the block runs are in {folder})", file=sys.stderr)
            return 1
        print(f"every Cs code's one-tap DFE eye is closed at {args.len_cm:g} cm")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(top) + "\n" + path.read_text())
    blockruns.read_params(out)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
