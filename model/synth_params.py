#!/usr/bin/env python3
"""A synthetic model parameter file, for the model's own tests only (not from any simulation).

    .venv/bin/python model/synth_params.py OUT [--ui S] [--boost-scale X] [--len-cm X]

It writes every item of the model parameter file (interface C of the model's contract: one item a line,
`<name> <count> <v0> ...`, SI units) with made-up but plausible values, so that the model and its measurements
can be tested where no block runs have been made:

  pulse_csK   a 3-pole low-pass pulse, A_K (g(t - td) - g(t - td - ui)), g(x) = 1 - e^(-x/tau)(1 + x/tau +
              (x/tau)^2 / 2), tau_K = 40 ps - 1.2 ps K (more Cs, less ISI), A_K = 0.30 V - 0.008 V K (more
              boost, less low-frequency gain), td = 1.2 ns; boost-scale stretches tau (a lossier channel)
  xdc_cs      1 mV at every code; noise_rms_cs 1.0 mV + 0.05 mV K
  pi_delay_p  124 ps + 3.90625 ps a code + 2.5 ps sin(2 pi code / 16) (an INL, so that the four phases are not
              one UI apart); pi_delay_n 128 ps later
  latch_tsample 12 ps, latch_aperture 6 ps, latch_offset 0, dac_step = dlev_step 2 mV
  the drift ramp's ends at every Cs code (drift_cs; 0.665 V 0 C, 0.735 V 100 C), each item unequal at its two
  ends: pulses A_K 0.92 and 1.06 times, td 4 ps later and 3 ps earlier; xdc 0.6 and 1.5 mV; noise 0.9 and 1.15
  times; interpolator tables 10 ps later and 8 ps earlier; latch_tsample 14 and 10 ps; latch_aperture 5 and
  7 ps; latch_offset 0.25 mV (k - 4) and 0.2 mV - 0.15 mV (k - 4) for latch k; dac_step 1.85 and 2.25 mV;
  dlev_step 1.95 and 2.08 mV
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


def pulse(k, ui, dt, n, td, boost_scale, gain=1.0):
    tau = (40e-12 - 1.2e-12 * k) * boost_scale
    amp = (0.30 - 0.008 * k) * gain
    t = np.arange(n) * dt

    def g(x):
        x = np.maximum(x, 0.0) / tau
        return 1.0 - np.exp(-x) * (1.0 + x + x * x / 2.0)

    return amp * (g(t - td) - g(t - td - ui))


def write(out, ui=62.5e-12, boost_scale=1.0, len_cm=20.0):
    dt = 1e-12
    n = int(round((1.2e-9 + 40 * ui) / dt))
    td = 1.2e-9
    lines = [
        "# SYNTHETIC model parameter file for the model's own tests, written by model/synth_params.py",
        f"# (ui {ui:g} s, boost_scale {boost_scale:g}); not from any simulation",
    ]

    def item(name, values, digits=9):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        lines.append(f"{name} {values.size} " + " ".join(f"{v:.{digits}g}" for v in values))

    item("ui", ui)
    item("vdd", 0.7)
    item("len_cm", len_cm)
    item("pulse_dt", dt)
    item("pulse_n", n)
    for k in range(16):
        item(f"pulse_cs{k}", pulse(k, ui, dt, n, td, boost_scale))
    item("xdc_cs", np.full(16, 1e-3))
    item("noise_rms_cs", 1.0e-3 + 0.05e-3 * np.arange(16))
    item("clock_delay", 100e-12)
    item("cki_cross", 10e-12)
    codes = np.arange(64)
    base = 124e-12 + 3.90625e-12 * codes + 2.5e-12 * np.sin(2 * math.pi * codes / 16)
    item("pi_delay_p", base)
    item("pi_delay_n", base + 128e-12)
    item("latch_tsample", 12e-12)
    item("latch_aperture", 6e-12)
    item("latch_offset", np.zeros(9))
    item("dac_step", 2e-3)
    item("dlev_step", 2e-3)
    item("drift_cs", np.arange(16))
    item("drift_vdd", [0.665, 0.735])
    item("drift_temp", [0.0, 100.0])
    latch = np.arange(9) - 4
    ends = {"start": dict(gain=0.92, td=td + 4e-12, xdc=0.6e-3, noise=0.9, pi=10e-12, ts=14e-12, ap=5e-12,
                          off=0.25e-3 * latch, dac=1.85e-3, dlev=1.95e-3),
            "end": dict(gain=1.06, td=td - 3e-12, xdc=1.5e-3, noise=1.15, pi=-8e-12, ts=10e-12, ap=7e-12,
                        off=0.2e-3 - 0.15e-3 * latch, dac=2.25e-3, dlev=2.08e-3)}
    for tag, e in ends.items():
        for k in range(16):
            # 6 significant digits, as the block runs write them: the set stays under 1 MB
            item(f"pulse_cs{k}_{tag}", pulse(k, ui, dt, n, e["td"], boost_scale, e["gain"]), 6)
        item(f"xdc_cs_{tag}", np.full(16, e["xdc"]))
        item(f"noise_rms_cs_{tag}", e["noise"] * (1.0e-3 + 0.05e-3 * np.arange(16)))
        item(f"pi_delay_p_{tag}", base + e["pi"])
        item(f"pi_delay_n_{tag}", base + 128e-12 + e["pi"])
        item(f"latch_tsample_{tag}", e["ts"])
        item(f"latch_aperture_{tag}", e["ap"])
        item(f"latch_offset_{tag}", e["off"])
        item(f"dac_step_{tag}", e["dac"])
        item(f"dlev_step_{tag}", e["dlev"])
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--ui", type=float, default=62.5e-12)
    ap.add_argument("--boost-scale", type=float, default=1.0)
    ap.add_argument("--len-cm", type=float, default=20.0)
    a = ap.parse_args(argv)
    write(a.out, a.ui, a.boost_scale, a.len_cm)


if __name__ == "__main__":
    sys.exit(main())
