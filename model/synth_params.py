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
              one UI apart); pi_delay_n 128 ps later; the ramp's ends 10 ps later and 8 ps earlier
  latch_tsample 12 ps (start 14 ps, end 10 ps), latch_aperture 6 ps, latch_offset 0, dac_step = dlev_step 2 mV
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


def pulse(k, ui, dt, n, td, boost_scale):
    tau = (40e-12 - 1.2e-12 * k) * boost_scale
    amp = 0.30 - 0.008 * k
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

    def item(name, values):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        lines.append(f"{name} {values.size} " + " ".join(f"{v:.9g}" for v in values))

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
    item("pi_delay_p_start", base + 10e-12)
    item("pi_delay_n_start", base + 138e-12)
    item("pi_delay_p_end", base - 8e-12)
    item("pi_delay_n_end", base + 120e-12)
    item("latch_tsample", 12e-12)
    item("latch_tsample_start", 14e-12)
    item("latch_tsample_end", 10e-12)
    item("latch_aperture", 6e-12)
    item("latch_offset", np.zeros(9))
    item("dac_step", 2e-3)
    item("dlev_step", 2e-3)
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
