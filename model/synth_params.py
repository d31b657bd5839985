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
  fe_win 3, vt_masks every odd product of 3, 5 and 7 of the window's bits (57, in the order the block runs write
              them), vt_nu floor(ui / 1 ps) + 1, vt_t0_cs the pulse's largest sample's instant
  vt_csK      g_K,j(u) = G_K s_j / (1 + sum_i |o_i|) (1 + 0.4 u / (ui/2)) cos(pi u / (2 ui)), G_K = 0.75 mV +
              0.05 mV K, s_j = +1 or -1 by turns down the list, o_i the offsets of mask j's bits: at most 4.2 mV (Cs 0)
              to 8.4 mV (Cs 15) summed over the products at a window's sign pattern, against a cursor of 200 to 300 mV
  clk_mod     one latch's mu(tau) = -0.6 % e^(-((tau - 20 ps) / 8 ps)^2) + 0.3 % e^(-((tau - 160 ps) / 12 ps)^2),
              tau after its clock's rising crossing (a dip 20 ps after the rise, a bump 35 ps after the fall)
  latch_thr_ref the DAC's output at codes 0, 16, .., 112, 127 (dac_step apart); latch_thr T(v) = 0.3 mV +
              v (1 - 0.05 v / v_127): mildly compressive (0.95 at full scale), T(0) not 0
  the drift ramp's ends at every Cs code (drift_cs; 0.665 V 0 C, 0.735 V 100 C), each item unequal at its two
  ends: pulses A_K 0.92 and 1.06 times, td 4 ps later and 3 ps earlier; xdc 0.6 and 1.5 mV; noise 0.9 and 1.15
  times; interpolator tables 10 ps later and 8 ps earlier; latch_tsample 14 and 10 ps; latch_aperture 5 and
  7 ps; latch_offset 0.25 mV (k - 4) and 0.2 mV - 0.15 mV (k - 4) for latch k; dac_step 1.85 and 2.25 mV;
  dlev_step 1.95 and 2.08 mV; the window products 0.8 and 1.3 times, vt_t0_cs the ends' own pulses' largest
  samples; the threshold table at the ends' DAC steps, compression 0.04 and 0.06, T(0) 0.2 and 0.5 mV
"""

import argparse
import itertools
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


FE_WIN = 3
# the window products' bitmasks: bit i is the bit at offset i - FE_WIN; the 3-subsets, then 5, then 7, each in
# itertools.combinations order of the offsets
MASK_OFFSETS = [c for r in (3, 5, 7) for c in itertools.combinations(range(-FE_WIN, FE_WIN + 1), r)]
MASKS = [sum(1 << (o + FE_WIN) for o in c) for c in MASK_OFFSETS]
THR_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)


def volterra(k, ui, dt, scale=1.0):
    """g_k,j(u_i) term-major (the nu samples of term 0, then term 1, ...), u_i = -ui/2 + i dt."""
    nu = int(math.floor(ui / dt)) + 1
    u = -ui / 2 + np.arange(nu) * dt
    shape = (1.0 + 0.4 * u / (ui / 2)) * np.cos(np.pi * u / (2 * ui))
    g = [scale * (0.75e-3 + 0.05e-3 * k) * (1 if j % 2 == 0 else -1) / (1 + sum(abs(o) for o in c)) * shape
         for j, c in enumerate(MASK_OFFSETS)]
    return np.concatenate(g)


def clk_mod(ui, dt):
    tau = np.arange(round(4 * ui / dt)) * dt
    return -0.006 * np.exp(-((tau - 20e-12) / 8e-12) ** 2) + 0.003 * np.exp(-((tau - 160e-12) / 12e-12) ** 2)


def latch_thr(step, t0, squeeze):
    """The threshold table: the DAC's output at THR_CODES, and T there."""
    v = np.array(THR_CODES) * step
    return v, t0 + v * (1.0 - squeeze * v / v[-1])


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
    # the block runs' order (python/stabaud/blockruns.py, item_counts): the front end's items, then the clocks,
    # the interpolator, the latch and the DACs, then the threshold table
    item("fe_win", FE_WIN)
    item("vt_masks", MASKS)
    item("vt_nu", int(math.floor(ui / dt)) + 1)
    item("vt_t0_cs", [np.argmax(pulse(k, ui, dt, n, td, boost_scale)) * dt for k in range(16)])
    for k in range(16):
        item(f"vt_cs{k}", volterra(k, ui, dt), 6)
    item("clk_mod", clk_mod(ui, dt))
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
    ref, thr = latch_thr(2e-3, 0.3e-3, 0.05)
    item("latch_thr_ref", ref)
    item("latch_thr", thr)
    item("drift_cs", np.arange(16))
    item("drift_vdd", [0.665, 0.735])
    item("drift_temp", [0.0, 100.0])
    latch = np.arange(9) - 4
    ends = {"start": dict(gain=0.92, td=td + 4e-12, xdc=0.6e-3, noise=0.9, pi=10e-12, ts=14e-12, ap=5e-12,
                          off=0.25e-3 * latch, dac=1.85e-3, dlev=1.95e-3, vt=0.8, t0=0.2e-3, squeeze=0.04),
            "end": dict(gain=1.06, td=td - 3e-12, xdc=1.5e-3, noise=1.15, pi=-8e-12, ts=10e-12, ap=7e-12,
                        off=0.2e-3 - 0.15e-3 * latch, dac=2.25e-3, dlev=2.08e-3, vt=1.3, t0=0.5e-3, squeeze=0.06)}
    for tag, e in ends.items():
        for k in range(16):
            # 6 significant digits, as the block runs write them: the set stays under 1 MB
            item(f"pulse_cs{k}_{tag}", pulse(k, ui, dt, n, e["td"], boost_scale, e["gain"]), 6)
        for k in range(16):
            item(f"vt_cs{k}_{tag}", volterra(k, ui, dt, e["vt"]), 6)
        item(f"xdc_cs_{tag}", np.full(16, e["xdc"]))
        item(f"vt_t0_cs_{tag}", [np.argmax(pulse(k, ui, dt, n, e["td"], boost_scale, e["gain"])) * dt
                                 for k in range(16)])
        item(f"noise_rms_cs_{tag}", e["noise"] * (1.0e-3 + 0.05e-3 * np.arange(16)))
        item(f"pi_delay_p_{tag}", base + e["pi"])
        item(f"pi_delay_n_{tag}", base + 128e-12 + e["pi"])
        item(f"latch_tsample_{tag}", e["ts"])
        item(f"latch_aperture_{tag}", e["ap"])
        item(f"latch_offset_{tag}", e["off"])
        item(f"dac_step_{tag}", e["dac"])
        item(f"dlev_step_{tag}", e["dlev"])
        ref, thr = latch_thr(e["dac"], e["t0"], e["squeeze"])
        item(f"latch_thr_ref_{tag}", ref)
        item(f"latch_thr_{tag}", thr)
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
