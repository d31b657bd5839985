"""Block runs: the real-number model's parameters from transistor simulations of the blocks at one corner.

    write_params(env, folder, len_cm=20.0, jobs=JOBS, cs_step=1, pi_end_step=4, drift_ends=True, linearity=True)
        -> Path of the parameter file
    write_drift_params(env, folder, params, cs_codes=None, jobs=JOBS) -> Path of the set with the ramp's ends
    read_params(path) -> {name: float or numpy array}
    dfe_eyes(params) -> the one-tap DFE-conditioned inner eye at each Cs code from the model's front end V(t)
        (python/stabaud/front_end_fit.py, front_end_v: the pulses, xdc and the products)
    threshold_flips(env, folder, codes) -> [(code, refp - refn, flip)] of a plain latch at signed alpha codes

env: header, netlist, dir, corner, vdd, temp, process, gbps, wscale (environment() reads them from the
SIGNOFF_* variables that sign-off gives a command bench). Every run goes into `folder`: nothing is cached or
shared between benches. The runs, at most `jobs` ngspice processes at once, one thread each:

- the front end, one fit run per Cs code (fit_plan, run_fit; python/stabaud/front_end_fit.py): the front end of
  the lane (python/stabaud/lane_deck.py, front_end_deck: transmitter, channel, rx_term, ctle, the nine dt_latch
  loads clocked by the bench clocks and referenced by an rdac7) sending one cycle of a de Bruijn sequence (of
  order 7 at 20 cm: 128 bits; the first order whose cycle holds FIT_ROWS_PER_UNKNOWN rows for each unknown) after
  its last bits as far back as the fit's taps reach, and FIT_EXTRA_BITS more, with ngspice's KLU solver
  (PULSE_KLU; a run where KLU fails is made again with the default solver, and the details say so), through the
  channel itself (the run outlasts a wave sent back from the receiver). Its slicer input v(slp) - v(sln),
  divided by the run's clock load modulation 1 + m(t - cross) (below), is fitted by least squares at each
  sampling phase tau (0.5 ps apart, so that every 1 ps sample of the pulse is a fit point; a ui that is not a
  whole number of 0.5 ps is refused) over one cycle of rows m (x(m ui + tau)): one dc (xdc) shared by every
  phase, the taps p(tau + k ui) from the line delay less FIT_LEAD_UI to the written window's end (the channel's
  echo, near 63 UI at 20 cm and under 0.5 % of the main cursor, is left to the residual), and the 57 odd products
  of the bits n*-3 .. n*+3 (interface C's vt_masks) with their g(u), n* the bit
  whose window centre vt_t0_cs (the fitted pulse's largest 1 ps sample: a fit without the products, then one
  centred on its peak to find it, then the one written, centred on that) is nearest. The pulse written
  (pulse_cs<k>, 1 ps samples from launch) is the taps over pulse_window in whole UI, each g at
  -ui/2 + k pulse_dt (vt_cs<k>). A product whose column over the cycle is a tap's (in an m-sequence an odd product
  of its bits is another shift of it; in a de Bruijn sequence none is) would be left out, its g 0, and the tap
  take it (the details name them).
- the clock load modulation (clk_mod): MOD_CS's fit run and len(MOD_DELAYS) runs of its first bits with the bench
  clocks later (shares MOD_DELAYS of their period, so that every harmonic to front_end_fit.MOD_ORDER is seen at
  several phases), fitted jointly as x_k(t) = x0(t) (1 + m(t - cross_k)), m a Fourier series over the latch
  clock to harmonic MOD_ORDER, cross_k each run's measured rising crossing of its phase-0 latch clock (v(cki_p),
  checked against clock_delay + cki_cross within CROSS_TOL, phase 1's a UI later); one latch's share mu from m
  by the DFT weights of the deck's latches per phase (3 2 2 2, the adaptive latch on phase 0: 9 at the
  harmonics that are multiples of 4, 1 elsewhere), written at k pulse_dt after its clk's crossing.
- held-out check (linearity=True; with linearity=False it is not run; a diagnostic, no item comes from it): a
  PRBS7 run at CHECK_CS with the bench clocks CHECK_DELAY of their period later, against the model's x(t) =
  front_end_v (1 + the nine latches' mu at that run's crossings), as written to the file.
- noise: `.noise` of the same front end (Sparse solver: KLU breaks .noise) at each Cs code, the output
  noise at v(slp, sln) integrated from NOISE_BAND[0] to NOISE_BAND[1] (3 x the baud rate).
- interpolator delays: the interpolator linearity bench's decks (python/stabaud/pi_decks.py, which
  benches/pi_lin.py runs: pi_slice, a clkbuf on each output with the latch clock pins of the slice as
  capacitors, measured by its pin deck) at every code at the corner; the delay to ck180 is read from the same
  runs. The code decks run at a largest step of PI_STEP_PS (2 ps, as pi_lin's).
- latch sampling instant and aperture (latch_tsample, latch_aperture): the same bench's check deck at code 0
  (five real dt_latch on the two buffer outputs, as in the slice) with each latch's input a step from
  -10 mV + d to +10 mV + d at a time tau from its clk rising crossing, refp = refn (runs latch_<tag>_r*); the
  flip point of the decision in tau is bracketed over LATCH_ROUNDS runs (every latch and every settled cycle is
  a probe). d = +-8 mV give the 10 % and 90 % points of the sampling window (the share of the window after the
  step is (10 - d) / 20): latch_aperture. d = 0 gives the zero-threshold instant, for the details. The sampling
  instant latch_tsample is searched the same way with the thresholds at +-alpha, as the DFE's latches run
  (runs latch_alpha_<tag>_r*): refp - refn = +alpha on latches 0, 2, 4 and -alpha on 1, 3 (ideal sources
  around the input's common mode), alpha = LATCH_ALPHA_CODE times the alpha DAC's measured step (a
  representative code: the trained one is found later, on the model that this file feeds), the input driven
  differentially (inp +x/2, inn -x/2), each latch's x a step from t - 20 mV to t + 20 mV around its threshold t
  (LATCH_ALPHA_STEP_MV; d = 0 only).
- latch offsets: dt_latch with the mismatch of a fixed seed (LATCH_OFFSET_SEEDS, one a model latch), its input
  offset found by python/stabaud/latch_offset.py (one deck of nine latches a search round, the CTLE's output
  common mode from an operating point of rx_term and ctle).
- DAC steps: an operating point of rdac7 at ALPHA_DAC_CODES (0, 16, ..., 112, 127) loaded by the eight latch reference
  inputs it drives in the slice (the alpha DAC), and at 0, 64, 127 with one latch (the adaptive DAC); each step
  a line fit over its codes.
- the latch threshold table (latch_thr_ref, latch_thr): a plain dt_latch with refp and refn at the alpha DAC's two
  outputs at each code of THR_CODES (ideal sources at the operating point's voltages), its input flip searched as
  the latch offsets are (python/stabaud/latch_offset.py's reference latches), against the model's DAC output
  there (code x the alpha DAC's step). threshold_flips gives the same at
  any signed codes (negative: the outputs swapped) in a folder of its own, for a held-out check.
- latch noise and clock jitter (latch_noise, clock_jitter), at the corner only: python/stabaud/sigma_runs.py
  (run_sigma: the check deck's transient, an AC run of the latch's first-stage nodes and a .noise run at each
  crossing of ck0's path).

write_drift_params(env, folder, params, cs_codes=None, jobs=JOBS) runs the same blocks at the drift ramp's two
ends (RAMP: the corner's header at another supply and temperature) and writes a new file: the corner's items and
every end item, the front end's fit (pulses, products, window centres, xdc; each end's fit runs divided by the
corner's clk_mod at their own crossings) and noise at cs_codes only (None: all 16), the interpolator at every
PI_END_STEP-th code (the others by interpolation of the difference from the corner's delays), the latch's instant
at +-alpha (each end's own alpha DAC step) and window, the latch offsets on the same seeds, both DAC steps and the
latch threshold table (each end's DAC outputs and latch runs). clk_mod, fe_win, vt_masks and vt_nu are the
corner's only.
write_params(drift_ends=True) is the corner's set, then write_drift_params for every code.

The parameter file's items and units are the model's contract (interface C); read_params checks them. A file with
drift ramp ends lists their Cs codes in drift_cs, and holds every end item for them (item_counts).
"""

import concurrent.futures
import dataclasses
import heapq
import math
import os
import re
import resource
import threading
import time
from pathlib import Path

import numpy as np

from stabaud import front_end_fit as fe
from stabaud import lane_deck, measure, ngspice, pi_decks, pi_measure, prbs, sigma_runs, signoff_env, sources
# the shared parts (python/stabaud/block_decks.py), which python/stabaud/sigma_runs.py takes from there; given here
# under their names of this module too
from stabaud.block_decks import (LATCH_EDGE, NOISE_BAND, BlockRunError, integrated_noise,  # noqa: F401
                                 latch_deck, latch_input_sources, latch_probe_source, latch_thresholds)
from stabaud.block_decks import finite as _finite, rewrite as _rewrite  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "benches" / "channel.spice"

# ngspice runs at once, one thread each: as many as the machine has cores (8 of 8; on 2 cores, 2), those beyond
# BASE_JOBS (half the cores) at nice signoff_env.EXTRA_NICE (Runs). Eight copies of the interpolator's code deck at
# once took 3.0 s of wall a deck, sixteen 2.4 s and thirty-two 2.5 s (14.5 s alone; this machine, 2026-12-24): more
# runs than cores cost nothing. All at the bench's own priority, in the clean-clone CI run of 002d073 (2026-12-24,
# every bench so, about 120 processes) the single long runs waited: the DFE bench's transistor run took more than
# its 3,600 s guard, where it had taken 44 to 49 minutes with some eighty processes (Design failures, section CI
# past its limit). So half the cores' runs at the bench's priority, as before, and the rest where the others
# leave cycles: where the bench runs alone (a planted fault's run, the spec check's last minutes) they all run. A run
# started at the lower priority is set back to the bench's as soon as a place at it frees (signoff_env.Slots): in
# the clean-clone CI run of 071a0ab, before that, runs started at the lower priority at the spec check's start were
# still running two hours later, their benches waiting on them with every place at their own priority free.
JOBS = signoff_env.share(1.0)
BASE_JOBS = signoff_env.share(0.5)

N_CS = 16
PI_CODES = 64
PULSE_DT = 1e-12              # s, the pulse responses' sample step
# The window's check (window_pulse): the written window must hold the front end's response, every sample above
# PULSE_SHARE of the main cursor at least PULSE_GUARD_UI before its end. The fitted taps can't show it: their
# last UIs hold the fit's error (the window's products and the least squares over one cycle), 0.2 to 1.6 % of the
# main cursor at tt in the last ten UI of the 44 (make_model_params --corner tt, 2026-12-22: Cs 0 1.57 % at 34 UI,
# Cs 12 0.88 % at 40 UI), against an isolated bit's true tail of 0.54 % at 36 UI falling to 0.22 % at 42 UI at Cs 0
# (the pulse runs of the committed tt set before the fit). So an isolated bit's pulse at WINDOW_CS, the code with
# the longest tail (the least boost), makes the check: PULSE_LEAD_BITS zeros, a one, then zeros, and the same with
# the one a zero, p = (isolated - all minus) / 2, through the one-way channel (pulse_lead).
WINDOW_CS = 0
PULSE_LEAD_BITS = 6
PULSE_TAIL_UI = 20            # bits kept after the channel's delay (x len_cm / 20 above 20 cm)
# above 20 cm the tail is PULSE_TAIL_UI x LONG_TAIL x len_cm / 20 bits: at 60 cm the current front end's pulse
# still held a sample above PULSE_SHARE at the end of a 60-bit tail (make_model_params --len-cm 60, 2026-12-19)
LONG_TAIL = 2.0
PULSE_SHARE = 0.005           # every sample above this share of the main cursor lies inside the window ...
PULSE_GUARD_UI = 1.0          # ... and at least this many UI before its end
# Above 20 cm the parameter file keeps every PULSE_WRITE_EVERY-th sample of the 1 ps pulses (pulse_dt 2 ps;
# written_pulses): the 60 cm set at 1 ps took 1.6 MB (16 pulses of 11,850 samples). dfe_eyes on that set
# (tests/cases/model_params_tt_lossy.txt as committed at 25b06e4) with every second sample of its pulses gave
# every Cs code's eye within 0.28 mV of its 1 ps pulses' (the best phase is searched on the samples' grid); the
# model interpolates linearly between samples. Above 60 cm every 4th (pulse_dt 4 ps): the 80 cm set at 2 ps took
# 1.08 MB (make model-params-lossy LOSSY_CM=80 at tt, 2026-12-19); a pulse after 80 cm of board rises over more
# than 100 ps, so 4 ps samples with the model's linear interpolation follow it.
PULSE_WRITE_EVERY = 2
PULSE_WRITE_EVERY_LONG = 4    # above LONG_CM
LONG_CM = 60
# s, the front end's largest time step. At tt, cs 0, an isolated-bit pulse at 2 ps differed from the one at 1 ps
# (the lane's step) by 0.13 mV at most against a 92 mV main cursor, and took 17 s of a run instead of 31 s.
PULSE_STEP = 2e-12
# The front-end transients use ngspice's KLU solver: at tt, cs 7, the same 1,828 time points as the default
# solver, the slicer input within 0.013 mV of it (220 mV peak), in 84 % of the time (2026-12-19, a run outside
# sign-off, on an isolated-bit pulse run).
PULSE_KLU = True
FRONT_END_ALPHA = 0           # the alpha code of the front end's rdac7 (tests/cases/lane_codes.toml's)
# The front-end fit runs (fit_plan, python/stabaud/front_end_fit.py): one a Cs code, sending a cycle of the de
# Bruijn sequence (python/stabaud/prbs.py de_bruijn) of the first order of FIT_ORDERS whose cycle gives at least
# FIT_ROWS_PER_UNKNOWN rows (one row a bit at each sampling phase) for each unknown (the taps, the products and
# the dc), after its last bits as far back as the taps reach, so that every row sees the cycle. Every pattern of
# the window's bits comes once, and no odd product of its bits is another shift of the sequence (in an
# m-sequence every one is: one PRBS7 period with the 44 taps left 11 of the 57 products the same columns as taps,
# which the taps then carried). At tt, 20 cm, Cs 12 (transistor runs outside sign-off, 2026-12-22, fitted by
# python/stabaud/front_end_fit.py, each run divided by one clock load modulation from four runs at Cs 12) one
# PRBS7 period with 44 taps predicted a seeded random run within 5.99 mV rms (25.1 mV max), one with the clocks
# 31.25 ps later within 7.17 mV rms; one PRBS9 period (588 bits a run, 3.4 times the bits of a de Bruijn cycle of
# order 7 with the taps) gave 4.88 and 6.29 mV rms. The taps end with the written window (pulse_window): the
# channel's echo (the receiver's reflection back from the transmitter, two line delays after the first arrival,
# near 63 UI at 20 cm) is left to the fit's residual, as the model's pulses leave it out: fitted to 76 taps over a
# PRBS9 period it held at most 0.45 % of the main cursor (tt, Cs 11 and 12).
FIT_ORDERS = (7, 8, 9, 10, 11)
FIT_ROWS_PER_UNKNOWN = 1.5
FIT_LEAD_UI = 2               # the fit's first tap: the channel's line delay less this many UI
FIT_EXTRA_BITS = 2            # bits sent after the last row's
# The clock load modulation (the latches' input load with their clocks): MOD_CS's fit run and one more run for
# each of MOD_DELAYS, of the first bits of its sequence (to MOD_SETTLE_UI + MOD_FIT_UI after the fit's first tap),
# with the bench clocks later by these shares of their period (0 for the fit run itself: 0, 29, 63 and 74 ps at
# 16 Gb/s), so that every harmonic up to front_end_fit.MOD_ORDER has a phase spread of at least 0.43
# (front_end_fit.phase_spread; equal steps of a quarter period leave the multiples of 4 at 0); m fitted from
# MOD_SETTLE_UI after the fit's first tap to the runs' end.
MOD_CS = 8
MOD_DELAYS = (0.116, 0.252, 0.296)
MOD_SETTLE_UI = 8
MOD_FIT_UI = 200
# s, a run's measured latch clock crossing (at the pins, behind the bench clocks' 50 ohm) against clock_delay +
# cki_cross at most: at tt it crossed 2.2 ps later (phase 0, three latch loads), phase 1 (two) 62.0 ps after it
CROSS_TOL = 10e-12
# The held-out check (linearity=True; a diagnostic, no item comes from it): a PRBS7 front-end run at CHECK_CS with
# the bench clocks CHECK_DELAY of their period later than the fit runs', against the model's x(t) =
# front_end_v (1 + the latches' modulation at that run's measured crossings).
CHECK_CS = 12
CHECK_DELAY = 0.125
# The latch threshold table: the alpha DAC's outputs at these codes (its operating point at its eight latch
# loads) as refp and refn of a plain dt_latch, searched for its flip (latch_offset.measure's reference latches);
# the table's points are the model's DAC output at each code (code x the alpha DAC's step, as model/rdac7_m.sv
# gives it), so that the model's threshold at a code is the latch's flip there, the DAC's own offset and
# residual inside it. The latch compares each input with a reference on one tail (circuits/dt_latch.sch), so its
# threshold follows refp - refn to the DAC's end: gain 0.985 to 1.000 over codes 8 to 120 at tt, ss and ff, and the
# held-out codes within 0.44 mV of this table's interpolation (schematic runs of the threshold search, 2026-12-22).
THR_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
# V, a flip of the table below the one before it by more than this fails (the searches' brackets are 0.1 to 0.3 mV
# wide)
THR_FALL = 1e-3
NOISE_POINTS_PER_DECADE = 40
# ps, the largest time step of the interpolator's code decks in the block runs. Against pi_lin's 1 ps, over the 64
# codes at tt (a run outside sign-off, 2026-12-19): worst step 4.668 against 4.667 ps, INL 0.5795 against 0.5798 ps, 0 reversals
# in both, every delay to ck0 and ck180 later by 0.11 to 0.15 ps (nearly the same at every code), in half the CPU.
# On the present design the two steps differ more (pi_lin's own sweep at 2 ps and at 1 ps, `signoff sim` at tt,
# 2026-12-20): worst step 4.7091 against 4.6638 ps, INL 0.5907 against 0.5799 ps, 0 reversals in both; the block
# runs' nominal sweep at 2 ps gave 4.709 and 0.591 ps (make_model_params at tt, the same day). The model's delay
# tables take the 2 ps sweep; pi_lin's rows stay at 1 ps (benches/pi_lin.py, CODE_STEP_PS).
PI_STEP_PS = 2
PI_END_STEP = 4               # codes simulated at the ramp's ends: every PI_END_STEP-th
RAMP = {"start": (0.665, 0.0), "end": (0.735, 100.0)}   # (vdd V, temperature C) at the drift ramp's ends
LATCH_STEP_MV = 10.0
LATCH_OFFSETS_MV = (0.0, 8.0, -8.0)   # d: flip point at the 50 %, 10 % and 90 % share of the window
# The alpha code at which the sampling instant and window are searched: the latches run at +-alpha in the slice
# (h at +alpha, l at -alpha), and a latch's instant depends on its threshold (at tt the +-alpha latches of a lane
# decided like point samples 7.5 to 20 ps before the instant searched at a zero threshold). The trained code is
# not known before the model trains on this file, so a representative one: the logic trained alpha at 34 to 54
# on the model at the four corners (clean-clone CI run of 038b82e). Volts: this code times the alpha DAC's
# measured step (run_dac). The search at a zero threshold is run too, at the nominal condition, for the details.
LATCH_ALPHA_CODE = 40
# mV, the half step of the search at +-alpha (d = 0 only): the latch's own threshold there need not be the DAC's
# volts (at tt, code 40, 80.00 mV of the DAC's output: 78.99 mV at the input of the present latch, the model
# bench's threshold check in the clean-clone CI run of 2b7614f; between 70 and 78 mV on the latch of 2026-12-19,
# where a first search with 10 mV steps and d = +-8 mV found every probe of d = +8 on one side), so the step spans
# +-20 mV around the DAC's threshold, where the lane's and the model's comparisons take it.
LATCH_ALPHA_STEP_MV = 20.0
# s, the first bracket of tau. The latch redesigned for its offset integrates longer: at ss with the wire loads
# doubled its +8 mV flip lies 32 ps after the clock crossing (a run outside sign-off, 2026-12-19), past the 50 ps bracket's
# first probes (the search failed there), so the bracket reaches 80 ps.
LATCH_BRACKET = (-30e-12, 80e-12)
LATCH_ROUNDS = 3
LATCH_READ = 0.45             # the decision is read this share of a period after the clk crossing
ALPHA_DAC_CODES = THR_CODES   # the alpha DAC's operating points: its step (a line fit over them) and the threshold
                              # table's references
DLEV_DAC_CODES = (0, 64, 127)
LATCHES = 9                   # h0 l0 h1 l1 h2 l2 h3 l3 adaptive

SCALARS = ["ui", "vdd", "len_cm", "pulse_dt", "pulse_n"]
PULSES = [f"pulse_cs{k}" for k in range(N_CS)]
RAMP_TAGS = ("start", "end")
VOLTERRA = [f"vt_cs{k}" for k in range(N_CS)]
# The drift ramp's ends (write_drift_params) follow the corner's items: `drift_cs` (the Cs codes whose front end
# was run at the ends, rising), `drift_vdd` and `drift_temp` (the ends' supply, V, and temperature, C), then for
# each end every item that the model takes from block runs, named <item>_<end>: the pulse and the products' g of
# each code of drift_cs, xdc, the window centre vt_t0_cs and noise at those codes (one value each, in drift_cs's
# order), the interpolator tables, the latch's instant, window and offsets, both DAC steps and the latch
# threshold table. fe_win, vt_masks, vt_nu and clk_mod are the corner's only.
END_ITEMS = ("xdc_cs", "vt_t0_cs", "noise_rms_cs", "pi_delay_p", "pi_delay_n", "latch_tsample", "latch_aperture",
             "latch_offset", "dac_step", "dlev_step", "latch_thr_ref", "latch_thr")
# the latch's input-referred noise and the latch clock's jitter (python/stabaud/sigma_runs.py): both or none, after
# noise_rms_cs; the corner's only (no ramp ends)
SIGMA_ITEMS = ("latch_noise", "clock_jitter")
NO_DRIFT_ENDS_NOTE = ("This set has no drift ramp ends (no drift_cs and none of its _start and _end items): the "
                      "corner's set (write_params drift_ends=False); write_drift_params adds the ends, and the "
                      "model's drift mode refuses a set without them.")


def front_shape(ui, pulse_dt, n_thr=len(THR_CODES), w=fe.WIN):
    """The counts of the front end's items (interface C) at a ui and pulse_dt: {"masks": K products of the window
    of half width w, "nu": N_U = floor(ui / pulse_dt) + 1 samples of each g, "mod": N_M = round(4 ui / pulse_dt)
    samples of clk_mod, "thr": N_T points of the threshold table}."""
    return {"masks": len(fe.masks(w)), "nu": int(math.floor(ui / pulse_dt + 1e-9)) + 1,
            "mod": int(round(4 * ui / pulse_dt)), "thr": int(n_thr)}


def item_counts(pulse_n, drift_cs=None, sigma=True, shape=None):
    """The parameter file's items in order, with their counts (interface C): the corner's, then, where drift_cs
    (the Cs codes with ramp ends) is given, the ramp's ends; sigma=False: without the SIGMA_ITEMS. shape: the
    front end's counts (front_shape; default that of 62.5 ps and 1 ps samples)."""
    shape = front_shape(62.5e-12, PULSE_DT) if shape is None else shape
    vt = shape["masks"] * shape["nu"]
    counts = [(name, 1) for name in SCALARS] + [(name, pulse_n) for name in PULSES]
    counts += [("xdc_cs", N_CS), ("noise_rms_cs", N_CS)] + ([(name, 1) for name in SIGMA_ITEMS] if sigma else [])
    counts += [("fe_win", 1), ("vt_masks", shape["masks"]), ("vt_nu", 1), ("vt_t0_cs", N_CS)]
    counts += [(name, vt) for name in VOLTERRA] + [("clk_mod", shape["mod"])]
    counts += [("clock_delay", 1), ("cki_cross", 1)]
    counts += [("pi_delay_p", PI_CODES), ("pi_delay_n", PI_CODES)]
    counts += [("latch_tsample", 1), ("latch_aperture", 1), ("latch_offset", LATCHES), ("dac_step", 1),
               ("dlev_step", 1), ("latch_thr_ref", shape["thr"]), ("latch_thr", shape["thr"])]
    if drift_cs is None:
        return counts
    k = len(drift_cs)
    counts += [("drift_cs", k), ("drift_vdd", 2), ("drift_temp", 2)]
    per = {"xdc_cs": k, "vt_t0_cs": k, "noise_rms_cs": k, "pi_delay_p": PI_CODES, "pi_delay_n": PI_CODES,
           "latch_tsample": 1, "latch_aperture": 1, "latch_offset": LATCHES, "dac_step": 1, "dlev_step": 1,
           "latch_thr_ref": shape["thr"], "latch_thr": shape["thr"]}
    for tag in RAMP_TAGS:
        counts += [(f"pulse_cs{c}_{tag}", pulse_n) for c in drift_cs]
        counts += [(f"vt_cs{c}_{tag}", vt) for c in drift_cs]
        counts += [(f"{name}_{tag}", per[name]) for name in END_ITEMS]
    return counts


def check_drift_codes(values, what="drift_cs"):
    """The Cs codes of a drift_cs item as a rising list of distinct whole codes 0..N_CS-1; raises otherwise."""
    a = np.atleast_1d(np.asarray(values, dtype=float))
    if a.size == 0 or np.any(a != np.round(a)) or np.any(a < 0) or np.any(a > N_CS - 1) or \
            np.any(np.diff(a) <= 0):
        raise BlockRunError(f"{what}: {' '.join(f'{v:g}' for v in a)}: Cs codes 0..{N_CS - 1}, rising, each once")
    return [int(v) for v in a]


def has_drift_ends(params):
    """True when a parameter set (read_params) holds the drift ramp's ends (drift_cs and its items)."""
    return "drift_cs" in params


def drift_codes(params):
    """The Cs codes that have drift ramp ends in a parameter set (read_params): [] for a corner's set."""
    return check_drift_codes(params["drift_cs"]) if "drift_cs" in params else []


# ---------------------------------------------------------------------------------------------- environment

def environment():
    """env from the SIGNOFF_* variables of a command bench (python/stabaud/signoff_env.py)."""
    env = signoff_env.read(["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "PROCESS", "GBPS", "WSCALE"],
                           numbers=("VDD", "TEMP", "GBPS", "WSCALE"), files=("HEADER", "NETLIST"),
                           error=BlockRunError)
    return check_env(env)


def check_env(env):
    env = dict(env)
    for key in ("header", "netlist", "dir", "corner", "vdd", "temp", "process", "gbps", "wscale"):
        if key not in env or env[key] in (None, ""):
            raise BlockRunError(f"env: {key} missing")
    for key in ("vdd", "temp", "gbps", "wscale"):
        try:
            env[key] = float(env[key])
        except (TypeError, ValueError):
            raise BlockRunError(f"env: {key} = {env[key]!r} is not a number") from None
    for key in ("header", "netlist"):
        env[key] = Path(env[key]).resolve()
        if not env[key].is_file():
            raise BlockRunError(f"env: {key} {env[key]} is not a file")
    env["dir"] = Path(env["dir"])
    return env


def header_params(text):
    """The .param values and the .temp of a header (the last definition wins, as in ngspice)."""
    found = {}
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                found[name.lower()] = float(value)
        elif s.startswith(".temp"):
            parts = s.split()
            if len(parts) >= 2:
                found["temp"] = float(parts[1])
    return found


def ramp_header(text, vdd, temp):
    """The corner's header at another supply and temperature: the process (model card) and every other
    .param kept, the .temp and .param vdd lines replaced. Raises when either line is missing."""
    out, seen_temp, seen_vdd = [], 0, 0
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith(".temp"):
            out.append(f".temp {temp:g}")
            seen_temp += 1
        elif re.match(r"^\.param\s+vdd\s*=", s):
            out.append(f".param vdd={vdd:g}")
            seen_vdd += 1
        else:
            out.append(line)
    if seen_temp != 1 or seen_vdd != 1:
        raise BlockRunError(f"header: expected one .temp and one .param vdd line, found {seen_temp} and {seen_vdd}")
    note = (f"* the corner's header with the supply at {vdd:g} V and the temperature at {temp:g} C "
            "(the drift ramp's end); the process and every other .param are the corner's")
    return note + "\n" + "\n".join(out) + "\n"


def channel_takes_length(path=CHANNEL):
    text = Path(path).read_text()
    return re.search(r"(?im)^\s*\.subckt\s+channel\b[^\n]*\blen_cm\s*=", text) is not None


_SPICE_SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}


def line_delay(len_cm, path=CHANNEL):
    """s, the delay of the lossless T line of the channel subcircuit (leg p) at len_cm: its TD expression, of
    numbers (with f, p, n or u), len_cm, + - * / and brackets, evaluated."""
    text = Path(path).read_text()
    block = re.search(r"(?ims)^\.subckt\s+channel\s[^\n]*\n(.*?)^\.ends\s+channel\b", text)
    tee = block and re.search(r"(?im)^Tp\s+\S+\s+0\s+\S+\s+0\s+Z0=\S+\s+TD=\{([^}]*)\}", block.group(1))
    if not tee:
        raise BlockRunError(f"{path}: no T line Tp with TD={{...}} in the channel subcircuit")
    expr = re.sub(r"(\d(?:\.\d*)?)([fpnu])\b", lambda m: m.group(1) + _SPICE_SCALE[m.group(2)], tee.group(1))
    expr = expr.replace("len_cm", f"({float(len_cm)!r})")
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expr):
        raise BlockRunError(f"{path}: the T line's TD {{{tee.group(1)}}} is not a number of len_cm")
    try:
        td = float(eval(expr, {"__builtins__": {}}, {}))   # digits, operators and brackets only (checked above)
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise BlockRunError(f"{path}: the T line's TD {{{tee.group(1)}}}: {error}") from None
    if not td > 0:
        raise BlockRunError(f"{path}: the T line's TD is {td:g} s at {len_cm:g} cm")
    return td


def pulse_lead(gbps, len_cm, stop, path=CHANNEL):
    """s, how much sooner a pulse run's receiver sees the transmitter (channel_one_way's lead), or 0 (the
    channel itself). The one-way channel gives the receiver what channel gives it until a wave sent back from
    the receiver has come back, 2 TD after the first arrival, so at least 3 TD after the transmitter's first
    edge: it is taken only where a run of `stop` seconds ends before that. The lead is the largest whole
    number of clock periods (4 UI, so that the bits meet the same clock phases) that leaves at least one
    period of the line's delay, so that the latches clock for a period before anything arrives (at ss a
    lead that left 25 ps moved the pulse by 88 uV, one that left 275 ps by 35 uV; Design failures, section
    The pulse runs' one-way channel)."""
    if not stop < 3 * line_delay(len_cm, path):
        return 0.0
    return one_way_lead(gbps, len_cm, path)


def one_way_lead(gbps, len_cm, path=CHANNEL):
    """s, the one-way channel's lead for a run at gbps and len_cm: the largest whole number of clock periods that
    leaves at least one period of the line's delay (pulse_lead's), or 0 where no whole period fits."""
    td = line_delay(len_cm, path)
    period = 4e-9 / gbps
    periods = math.floor((td - period) / period + 1e-9)
    return periods * period if periods >= 1 else 0.0


def run_for(gbps, vdd, stop, step, wrdata, len_cm, klu=False, lead=0.0, clock_delay=0.0):
    """A lane_deck.Run at the channel's length (Run.len_cm where the lane deck has it; else 20 cm only);
    klu: ngspice's KLU solver (the transient runs; never .noise); lead: the one-way channel's (pulse_lead);
    clock_delay: the bench clocks' start (s)."""
    fields = {f.name for f in dataclasses.fields(lane_deck.Run)}
    if "len_cm" in fields:
        if not channel_takes_length():
            raise BlockRunError(f"{CHANNEL} takes no len_cm parameter")
        return lane_deck.Run(gbps=gbps, vdd=vdd, stop=stop, step=step, wrdata=wrdata, len_cm=len_cm, klu=klu,
                             lead=lead, clock_delay=clock_delay)
    if klu or lead or clock_delay:
        raise BlockRunError("the lane deck's Run has no len_cm, nor the klu and lead fields this module sets")
    if abs(len_cm - 20.0) > 1e-9:
        raise BlockRunError(f"channel length {len_cm:g} cm: the lane deck has a 20 cm channel only")
    return lane_deck.Run(gbps=gbps, vdd=vdd, stop=stop, step=step, wrdata=wrdata)


def lane_clock_delay():
    """The lane deck's bench I clock start delay (lane_deck.Run's default, which benches/lane.py uses)."""
    for f in dataclasses.fields(lane_deck.Run):
        if f.name == "clock_delay":
            return float(f.default)
    raise BlockRunError("lane_deck.Run has no clock_delay")


def load_pi_lin():
    """The interpolator linearity bench's decks, runner and delay reading: the library's module
    python/stabaud/pi_decks.py, which benches/pi_lin.py runs as its bench (the functions here that take `pi_lin`
    take it, or a stand-in)."""
    return pi_decks


# ---------------------------------------------------------------------------------------------- measurements

def on_grid(t, x, start, dt, n, name="waveform"):
    """x(t) linearly interpolated at start + i dt, i < n; the waveform must cover the grid."""
    t, x = _finite(f"{name} time", t), _finite(name, x)
    if t.size != x.size:
        raise BlockRunError(f"{name}: {t.size} times and {x.size} values")
    if np.any(np.diff(t) < 0):
        raise BlockRunError(f"{name}: time goes back")
    grid = start + dt * np.arange(n)
    if grid[0] < t[0] - 1e-15 or grid[-1] > t[-1] + 1e-15:
        raise BlockRunError(f"{name}: covers {t[0]:.4g} to {t[-1]:.4g} s, the grid {grid[0]:.4g} to {grid[-1]:.4g} s")
    return np.interp(grid, t, x)


def pulse_response(t_iso, x_iso, t_minus, x_minus, launch, dt, n):
    """p = (x_iso - x_minus) / 2 on the grid launch + i dt, i < n (interface C)."""
    a = on_grid(t_iso, x_iso, launch, dt, n, "isolated-one run")
    b = on_grid(t_minus, x_minus, launch, dt, n, "all-minus run")
    return (a - b) / 2


def cursors(p, dt, ui):
    """(main cursor index, main cursor V, first post-cursor V, first pre-cursor V): the main cursor is the
    largest sample; the others are p one UI after and before it (linear interpolation)."""
    p = _finite("pulse", p)
    k = int(np.argmax(p))
    main = float(p[k])
    if main <= 0:
        raise BlockRunError(f"pulse: its largest sample is {main:.4g} V, not positive")
    grid = np.arange(p.size) * dt
    post = float(np.interp(k * dt + ui, grid, p, right=np.nan))
    pre = float(np.interp(k * dt - ui, grid, p, left=np.nan))
    return k, main, post, pre


def pulse_extent(p, dt, share=PULSE_SHARE):
    """Time of the last sample whose magnitude exceeds share x the main cursor."""
    p = _finite("pulse", p)
    main = p.max()
    if main <= 0:
        raise BlockRunError("pulse: no positive main cursor")
    above = np.nonzero(np.abs(p) > share * main)[0]
    return float(above[-1] * dt)


def write_every(len_cm):
    """The parameter file's pulse_dt in 1 ps samples: 1 up to 20 cm, PULSE_WRITE_EVERY above, and
    PULSE_WRITE_EVERY_LONG above LONG_CM."""
    return 1 if len_cm <= 20 else PULSE_WRITE_EVERY if len_cm <= LONG_CM else PULSE_WRITE_EVERY_LONG


def written_pulses(pulses, len_cm, ui, check=True):
    """The pulses as the parameter file holds them: {cs: samples} and their step. Up to 20 cm the 1 ps samples;
    above, every PULSE_WRITE_EVERY-th (from the first), and above LONG_CM every PULSE_WRITE_EVERY_LONG-th. With
    check, each written pulse must still pass check_pulse_window (check=False: fitted pulses, whose window
    window_pulse checks)."""
    every = write_every(len_cm)
    dt = PULSE_DT * every
    out = {cs: np.asarray(p, dtype=float)[::every] for cs, p in pulses.items()}
    if check:
        for p in out.values():
            check_pulse_window(p, dt, ui)
    return out, dt


def check_pulse_window(p, dt, ui, share=PULSE_SHARE, guard_ui=PULSE_GUARD_UI):
    """Raise unless every sample above share x main lies at least guard_ui before the window's end."""
    end = pulse_extent(p, dt, share)
    window = (len(p) - 1) * dt
    if end > window - guard_ui * ui:
        raise BlockRunError(f"pulse: a sample above {share:.1%} of the main cursor at {end * 1e12:.0f} ps, within "
                            f"{guard_ui:g} UI of the window's end ({window * 1e12:.0f} ps): the window is too short")
    return end


def dfe_eye(params, cs, bits=None):
    """The DFE-conditioned inner eye (measure.conditioned_eye: one tap, the smaller of the two previous-bit
    eyes) of the periodic bit sequence `bits` (default one PRBS7 period) from the model's front end V(t)
    (front_end_fit.front_end_v: the pulses, xdc and the products) of a parameter set (read_params) at Cs code cs,
    at the best sampling phase within half a UI of its window's centre vt_t0_cs (t0 + k pulse_dt; the clock load
    modulation left out: a gain near 1 at a sampling instant). Returns (height V, phase s from the decided bit's
    launch)."""
    bits = np.asarray(prbs.prbs7(127) if bits is None else bits, dtype=int)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise BlockRunError("dfe eye: bits must be a sequence of at least 8 zeros and ones")
    period, ui, dt = bits.size, float(params["ui"]), float(params["pulse_dt"])
    span = (np.asarray(params[f"pulse_cs{cs}"]).size - 1) * dt
    reps = math.ceil(span / (period * ui)) + 3
    sent = np.tile(bits, reps)
    n = np.arange((reps - 2) * period, (reps - 1) * period)
    t0 = float(np.atleast_1d(params["vt_t0_cs"])[cs])
    half = ui / 2 / dt
    phases = t0 + np.arange(math.ceil(-half - 1e-9), math.ceil(half - 1e-9)) * dt
    x = fe.front_end_v(params, cs, sent, (n[None, :] * ui + phases[:, None]).ravel()).reshape(phases.size, n.size)
    best = None
    for k, phase in enumerate(phases):
        height = measure.conditioned_eye(x[k], sent[n], sent[n - 1]).height
        if best is None or height > best[0]:
            best = (height, float(phase))
    return best


def dfe_eyes(params):
    """dfe_eye at each Cs code of a parameter set (read_params), V."""
    return [dfe_eye(params, cs)[0] for cs in range(N_CS)]


def flip_bracket(taus, decisions):
    """The bracket (lo, hi) of the decision's flip in tau from probes: decisions True (the latch took the
    level after the step) for a step early enough, False for a late one. lo = the latest True, hi = the
    earliest False. Raises when every probe gives the same decision or a probe is not a bool. Where the probes
    overlap (a True later than a False, probes of latches a fraction of a ps apart), lo > hi is returned: the
    flip lies between them and no further probe can narrow it."""
    taus = np.asarray(taus, dtype=float)
    if taus.ndim != 1 or taus.size == 0 or taus.size != len(decisions):
        raise BlockRunError("flip: one decision for each probe time, at least one")
    if not np.all(np.isfinite(taus)):
        raise BlockRunError("flip: a probe time is NaN or infinite")
    for d in decisions:
        if not isinstance(d, (bool, np.bool_)):
            raise BlockRunError(f"flip: decision {d!r} is not a bool")
    dec = np.asarray(decisions, dtype=bool)
    if dec.all():
        raise BlockRunError(f"flip: every probe up to {taus.max() * 1e12:.2f} ps decided the later level")
    if not dec.any():
        raise BlockRunError(f"flip: every probe from {taus.min() * 1e12:.2f} ps decided the earlier level")
    return float(taus[dec].max()), float(taus[~dec].min())


def next_probes(lo, hi, count):
    """count probe times that split (lo, hi) into count + 1 equal parts."""
    if not hi > lo:
        raise BlockRunError(f"probes: empty bracket ({lo:.4g}, {hi:.4g})")
    return list(lo + (hi - lo) * np.arange(1, count + 1) / (count + 1))


def aperture(flip_late, flip_early):
    """The 10-90 % width of the sampling window: the flip with the input offset that needs 90 % of the window
    after the step (early) to the one that needs 10 % (late). Raises when it is not positive."""
    width = float(flip_late) - float(flip_early)
    if not width > 0:
        raise BlockRunError(f"aperture: the 10 % flip ({flip_late * 1e12:.3f} ps) is not later than the 90 % flip "
                            f"({flip_early * 1e12:.3f} ps)")
    return width


def line_fit(codes, volts):
    """Slope (V a code), intercept and worst residual of a least-squares line through (code, V)."""
    c, v = np.asarray(codes, dtype=float), np.asarray(volts, dtype=float)
    if c.size < 2 or c.size != v.size or not np.all(np.isfinite(v)) or np.ptp(c) == 0:
        raise BlockRunError("line fit: needs two distinct codes, one finite value each")
    slope, intercept = np.polyfit(c, v, 1)
    return float(slope), float(intercept), float(np.max(np.abs(v - (slope * c + intercept))))


def end_delays(nominal, codes, raw, period):
    """Delays at every code at a ramp end from raw delays (modulo the period) at some codes: each placed
    within half a period of the nominal delay of its code, and the difference from nominal interpolated
    linearly over the code, periodically (code 64 is code 0 a period later)."""
    nominal = _finite("nominal delays", nominal)
    codes = np.asarray(codes, dtype=int)
    raw = np.asarray(raw, dtype=float)
    if codes.size != raw.size or codes.size == 0 or not np.all(np.isfinite(raw)):
        raise BlockRunError("end delays: one finite delay for each code")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= nominal.size:
        raise BlockRunError("end delays: codes must rise within the sweep")
    diff = pi_measure.wrap_half(raw - nominal[codes], period)
    k = np.arange(nominal.size)
    xs = np.concatenate([codes - nominal.size, codes, codes + nominal.size])
    ys = np.concatenate([diff, diff, diff])
    return nominal + np.interp(k, xs, ys)


def pair_delay(delay_p, raw_n, period):
    """Delays to the complementary output placed in [delay_p, delay_p + period) (ck180 rises half a period after
    ck0); raises where one lies more than a quarter period from the half period."""
    delay_p = _finite("delays p", delay_p)
    raw_n = np.asarray(raw_n, dtype=float)
    if raw_n.shape != delay_p.shape or not np.all(np.isfinite(raw_n)):
        raise BlockRunError("pair delays: one finite delay n for each delay p")
    offset = np.mod(raw_n - delay_p, period)
    bad = np.nonzero(np.abs(offset - period / 2) > period / 4)[0]
    if bad.size:
        raise BlockRunError(f"pair delays: ck180 at code {bad[0]} rises {offset[bad[0]] * 1e12:.1f} ps after ck0, "
                            "not about half a period")
    return delay_p + offset


# ---------------------------------------------------------------------------------------------- parameter file

def values_shape(values, what="parameters"):
    """front_shape of a set's values: K from vt_masks' count, N_U from vt_nu, N_M from ui and pulse_dt, N_T from
    latch_thr_ref's count; raises naming a missing or garbled one."""
    for name in ("ui", "pulse_dt", "vt_masks", "vt_nu", "latch_thr_ref"):
        if name not in values:
            raise BlockRunError(f"{what}: {name} missing")
    nu = np.atleast_1d(np.asarray(values["vt_nu"], dtype=float))
    if nu.size != 1 or not np.isfinite(nu[0]) or nu[0] != round(nu[0]) or nu[0] < 2:
        raise BlockRunError(f"{what}: vt_nu {' '.join(f'{v:g}' for v in nu)}: a count of samples")
    ui, dt = (float(np.atleast_1d(values[n])[0]) for n in ("ui", "pulse_dt"))
    if not (ui > 0 and dt > 0):
        raise BlockRunError(f"{what}: ui {ui:g} s, pulse_dt {dt:g} s: not positive")
    return {"masks": np.atleast_1d(values["vt_masks"]).size, "nu": int(nu[0]), "mod": int(round(4 * ui / dt)),
            "thr": np.atleast_1d(values["latch_thr_ref"]).size}


def check_front_items(values, what="parameters"):
    """The front end's items of a set against the interface: fe_win a whole W from 1, vt_masks every odd product
    of the window in front_end_fit.masks' order, vt_nu = floor(ui / pulse_dt) + 1, each vt_t0_cs inside the pulse
    window, latch_thr_ref strictly rising from 0 with latch_thr not falling by more than THR_FALL (the ends'
    too). Raises naming the item."""
    w = float(values["fe_win"])
    if w != round(w) or not 1 <= w <= 6:
        raise BlockRunError(f"{what}: fe_win {w:g}: a whole window half width from 1 bit")
    if [float(v) for v in np.atleast_1d(values["vt_masks"])] != [float(m) for m in fe.masks(int(w))]:
        raise BlockRunError(f"{what}: vt_masks: not the {len(fe.masks(int(w)))} odd products of a window of "
                            f"{2 * int(w) + 1} bits in their order")
    ui, dt = float(values["ui"]), float(values["pulse_dt"])
    if int(values["vt_nu"]) != front_shape(ui, dt)["nu"]:
        raise BlockRunError(f"{what}: vt_nu {int(values['vt_nu'])}, floor(ui / pulse_dt) + 1 is "
                            f"{front_shape(ui, dt)['nu']}")
    span = (int(values["pulse_n"]) - 1) * dt
    for name in ["vt_t0_cs"] + [f"vt_t0_cs_{tag}" for tag in RAMP_TAGS if f"vt_t0_cs_{tag}" in values]:
        t0 = np.atleast_1d(values[name])
        if np.any(t0 <= 0) or np.any(t0 >= span):
            raise BlockRunError(f"{what}: {name}: a window centre outside the pulse's {span:.4g} s")
    for tag in [""] + [f"_{t}" for t in RAMP_TAGS if f"latch_thr_ref_{t}" in values]:
        ref, thr = np.atleast_1d(values[f"latch_thr_ref{tag}"]), np.atleast_1d(values[f"latch_thr{tag}"])
        if ref.size < 2 or ref[0] != 0 or np.any(np.diff(ref) <= 0):
            raise BlockRunError(f"{what}: latch_thr_ref{tag}: at least two points, the first 0, strictly rising")
        if thr.size != ref.size or np.any(np.diff(thr) < -THR_FALL):
            raise BlockRunError(f"{what}: latch_thr{tag}: one flip a point of latch_thr_ref{tag}, none more than "
                                f"{THR_FALL * 1e3:g} mV under the one before")


def format_params(values, comments):
    """The parameter file's text: comment lines, then one item a line in interface order; the drift ramp's
    items where values hold drift_cs (check_drift_codes), none otherwise."""
    pulse_n = int(values["pulse_n"])
    drift_cs = check_drift_codes(values["drift_cs"]) if "drift_cs" in values else None
    sigma = [name for name in SIGMA_ITEMS if name in values]
    if sigma and len(sigma) != len(SIGMA_ITEMS):
        raise BlockRunError(f"parameters: {', '.join(SIGMA_ITEMS)} come both or none; values hold {sigma[0]} only")
    lines = [f"# {c}" if c else "#" for c in comments]
    expected = item_counts(pulse_n, drift_cs, sigma=bool(sigma), shape=values_shape(values))
    extra = [name for name in values if name not in {n for n, _ in expected}]
    if extra:
        raise BlockRunError(f"parameters: {', '.join(extra)} not an item of this set" +
                            ("" if drift_cs is not None else " (no drift_cs: no drift ramp ends)"))
    for name, count in expected:
        if name not in values:
            raise BlockRunError(f"parameters: {name} missing")
        v = np.atleast_1d(np.asarray(values[name], dtype=float))
        if v.size != count:
            raise BlockRunError(f"parameters: {name} has {v.size} values, expected {count}")
        if not np.all(np.isfinite(v)):
            raise BlockRunError(f"parameters: {name} holds NaN or infinite values")
        lines.append(f"{name} {count} " + " ".join(f"{x:.6g}" for x in v))   # 6 significant digits
    check_front_items(values)
    return "\n".join(lines) + "\n"


def read_params(path):
    """The items of a parameter file: {name: float} for count-1 items, {name: numpy array} for the others.
    Raises BlockRunError for a missing file, a comment below the items, a line that does not parse, a count
    that is not the number of values, a value that is not finite, a repeated, unknown or missing item, items
    out of order. A set with drift ramp ends holds drift_cs (its Cs codes, check_drift_codes) and every end item
    of item_counts for them; an end item without drift_cs, or one for a code that drift_cs does not list, fails,
    naming it. has_drift_ends and drift_codes tell which."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: no parameter file")
    items, order, started = {}, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            if started:
                raise BlockRunError(f"{path}:{number}: comment below the items (comments are allowed at the top only)")
            continue
        started = True
        words = line.split()
        if len(words) < 3:
            raise BlockRunError(f"{path}:{number}: expected `name count values`")
        name = words[0]
        try:
            count = int(words[1])
            values = np.array([float(w) for w in words[2:]])
        except ValueError:
            raise BlockRunError(f"{path}:{number}: {name}: a count or value does not parse") from None
        if count != values.size:
            raise BlockRunError(f"{path}:{number}: {name}: count {count}, {values.size} values")
        if not np.all(np.isfinite(values)):
            raise BlockRunError(f"{path}:{number}: {name}: NaN or infinite value")
        if name in items:
            raise BlockRunError(f"{path}:{number}: {name} repeated")
        items[name] = values
        order.append(name)
    if "pulse_n" not in items:
        raise BlockRunError(f"{path}: pulse_n missing")
    pulse_n = items["pulse_n"][0]
    if pulse_n != int(pulse_n) or pulse_n < 2:
        raise BlockRunError(f"{path}: pulse_n {pulse_n:g} is not a count")
    drift_cs = None
    if "drift_cs" in items:
        try:
            drift_cs = check_drift_codes(items["drift_cs"])
        except BlockRunError as error:
            raise BlockRunError(f"{path}: {error}") from None
    else:
        ends = [n for n in order if n.endswith(tuple(f"_{tag}" for tag in RAMP_TAGS)) or n.startswith("drift_")]
        if ends:
            raise BlockRunError(f"{path}: {ends[0]}: a drift ramp end item without drift_cs (the Cs codes with "
                                "ends), which comes first")
    sigma = [name for name in SIGMA_ITEMS if name in items]
    if sigma and len(sigma) != len(SIGMA_ITEMS):
        raise BlockRunError(f"{path}: {', '.join(SIGMA_ITEMS)} come both or none: "
                            f"{[n for n in SIGMA_ITEMS if n not in items][0]} missing")
    for name in ("ui", "pulse_dt", "fe_win", "vt_masks", "vt_nu", "latch_thr_ref"):
        if name not in items:
            raise BlockRunError(f"{path}: {name} missing")
    shape = values_shape(items, str(path))
    expected = item_counts(int(pulse_n), drift_cs, sigma=bool(sigma), shape=shape)
    names = [n for n, _ in expected]
    unknown = [n for n in order if n not in names]
    if unknown:
        m = re.fullmatch(r"(?:pulse|vt)_cs(\d+)_(start|end)", unknown[0])
        if m and drift_cs is not None:
            raise BlockRunError(f"{path}: {unknown[0]}: Cs {m[1]} is not among drift_cs "
                                f"({' '.join(map(str, drift_cs))})")
        raise BlockRunError(f"{path}: unknown item {unknown[0]}")
    for name, count in expected:
        if name not in items:
            raise BlockRunError(f"{path}: {name} missing")
        if items[name].size != count:
            raise BlockRunError(f"{path}: {name} has {items[name].size} values, expected {count}")
    if order != names:
        raise BlockRunError(f"{path}: items out of order (interface C's order)")
    out = {n: float(v[0]) if c == 1 else v for (n, c), v in zip(expected, (items[n] for n in names))}
    check_front_items(out, str(path))
    return out


# ---------------------------------------------------------------------------------------------- runner

# Runs that other runs wait on take the next free place before the runs that nothing waits on: the interpolator's
# pins and code 0 (each latch search's rounds start from code 0's delays), the latch searches' rounds (three in
# a row for each threshold), the DAC (the search at +-alpha and the threshold table take its outputs), the sigma
# runs, the latch offsets' and thresholds' rounds (each a run after a run), and the clock load modulation's runs
# (MOD_CS's fit run and the modulation runs: every code's fit divides by it). The other 63 codes, the other fit
# runs and the noise runs fill the places between. The order changes no run and no figure (each deck is the same),
# only when each run starts.
CHAIN_RUNS = re.compile(rf"pi_[a-z]+_(pins|code0)|latch_.*|sigma_.*|dac|fe_mod\d+|fe_cs{MOD_CS}")


class Gate:
    """At most `count` holders at once; a waiting holder of a lower rank goes first, the same rank in the order
    they came (a threading.Semaphore has no order)."""

    def __init__(self, count):
        self.free = max(1, int(count))
        self.cond = threading.Condition()
        self.waiting = []            # heap of (rank, ticket)
        self.tickets = 0

    def acquire(self, rank=1):
        with self.cond:
            me = (rank, self.tickets)
            self.tickets += 1
            heapq.heappush(self.waiting, me)
            while not (self.free > 0 and self.waiting[0] == me):
                self.cond.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.cond.notify_all()   # the next in line may take a place that is still free

    def release(self):
        with self.cond:
            self.free += 1
            self.cond.notify_all()


class Runs:
    """ngspice runs in one folder, at most `jobs` at once (the runs of CHAIN_RUNS first), BASE_JOBS of them at the
    bench's priority and the others at nice signoff_env.EXTRA_NICE until a place at it frees (signoff_env.Slots says
    why); the wall time of each run is kept."""

    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.gate = Gate(jobs)
        # the runs' priorities (the gate keeps their count and order): shared with the sub-folders'
        self.slots = signoff_env.Slots(min(BASE_JOBS, max(1, int(jobs))), max(1, int(jobs)))
        self.lock = threading.Lock()
        self.times = {}
        self.prefix = ""                 # a sub-folder's runs are timed as <sub>:<name>
        self.reruns = []                 # runs made again with the default solver after KLU failed
        self.abort = threading.Event()   # set after a failure: the runs still waiting do not start
        if not os.environ.get("SPICE_USERINIT_DIR"):
            # pi_decks' runner reads the folder's .spiceinit; ngspice.run writes the same one
            ngspice.write_spiceinit(self.folder)

    def sub(self, name):
        """Runs in the sub-folder `name` (the same run names as here without a clash) that share this one's
        limit of runs at once, its times, its reruns and its abort."""
        child = Runs(self.folder / name, 1)
        child.gate, child.lock, child.times, child.reruns, child.abort = (self.gate, self.lock, self.times,
                                                                           self.reruns, self.abort)
        child.slots = self.slots
        child.prefix = f"{name}:"
        return child

    def _timed(self, name, call):
        self.gate.acquire(0 if CHAIN_RUNS.fullmatch(name) else 1)
        try:
            if self.abort.is_set():
                raise BlockRunError(f"{name}: not run, an earlier run failed")
            with self.slots.slot() as slot:
                start = time.time()
                try:
                    return call(slot)
                finally:
                    with self.lock:
                        self.times[self.prefix + name] = time.time() - start
        finally:
            self.gate.release()

    def spice(self, deck, name):
        try:
            return self._timed(name, lambda slot: ngspice.run(deck, self.folder, name, slot=slot))
        except ngspice.NgspiceError as error:
            raise BlockRunError(str(error)) from None

    def wave(self, deck, name, wrdata, names):
        self.spice(deck, name)
        try:
            return ngspice.read_wrdata(self.folder / wrdata, names)
        except ngspice.NgspiceError as error:
            raise BlockRunError(str(error)) from None

    def pi(self, pi_lin, name, text):
        try:
            return self._timed(name, lambda slot: pi_lin.run(name, text, self.folder, slot=slot))
        except pi_lin.BenchError as error:
            raise BlockRunError(str(error)) from None


# ---------------------------------------------------------------------------------------------- the runs

def _parts(env):
    parts = lane_deck.Parts(Path(env["header"]), Path(env["netlist"]), ROOT / "circuits" / "ctle.spice",
                            ROOT / "circuits" / "rx_slice.spice", CHANNEL)
    for path in (parts.ctle, parts.channel):
        if not path.is_file():
            raise BlockRunError(f"{path} is missing")
    return parts


def _slicer(wave):
    return np.asarray(wave["time"], float), np.asarray(wave["v(slp)"], float) - np.asarray(wave["v(sln)"], float)


def pulse_window(gbps, len_cm):
    """Samples of the pulse window: the channel and CTLE's delay (about 1.4 ns at 20 cm, scaled with the
    length) and PULSE_TAIL_UI bits, times LONG_TAIL x len_cm / 20 above 20 cm, in whole ps."""
    ui = 1e-9 / gbps
    share = len_cm / 20
    tail = PULSE_TAIL_UI * (1.0 if share <= 1.0 else LONG_TAIL * share)
    return int(round((1.45e-9 * share + tail * ui) / PULSE_DT))


@dataclasses.dataclass
class FitPlan:
    """The front-end fit runs' sizes at a rate and a channel length (fit_plan)."""
    order: int              # the order of the fit runs' de Bruijn sequence
    rows: int               # rows a sampling phase: one cycle of the sequence, 2^order
    first_tap: int          # the first tap that can carry signal: the line delay less FIT_LEAD_UI, in UI
    n_taps: int             # the fit's taps: the written window's
    window_ui: int          # the written window, whole UI
    pulse_n: int            # its samples at PULSE_DT from launch
    unknowns: int           # the fit's taps, products and dc
    bits: list              # the fit runs' bits, bit n launched at n ui
    stop: float             # s, a fit run's length
    mod_bits: int           # the modulation runs' bits: the first of `bits`
    mod_from: float         # s, the modulation fit's window
    mod_to: float


def fit_plan(gbps, len_cm):
    """The fit runs at gbps and len_cm: the written window pulse_window in whole UI, the fit's taps from the line
    delay less FIT_LEAD_UI to the window's end; the de Bruijn sequence of the first order of FIT_ORDERS whose
    cycle holds FIT_ROWS_PER_UNKNOWN rows an unknown; the bits: the cycle's last n_taps - 1 bits, the cycle (the
    rows) and FIT_EXTRA_BITS more of it. Refuses a ui that is not a whole number of front_end_fit.FIT_STEP, and a
    window no order of FIT_ORDERS determines."""
    ui = 1e-9 / gbps
    q = ui / fe.FIT_STEP
    if abs(q - round(q)) > 1e-6:
        raise BlockRunError(f"ui {ui * 1e12:.6g} ps is not a whole number of {fe.FIT_STEP * 1e12:g} ps: the fit's "
                            "sampling phases would not hold every 1 ps sample of the pulse")
    window_ui = math.ceil(pulse_window(gbps, len_cm) * PULSE_DT / ui - 1e-9)
    pulse_n = math.ceil(window_ui * ui / PULSE_DT - 1e-9)
    td = line_delay(len_cm)
    n_taps = window_ui
    first_tap = max(0, math.floor(td / ui + 1e-9) - FIT_LEAD_UI)
    unknowns = n_taps - first_tap + len(fe.masks()) + 1
    for order in FIT_ORDERS:
        rows = 2 ** order
        if rows >= FIT_ROWS_PER_UNKNOWN * unknowns:
            break
    else:
        raise BlockRunError(f"front-end fit at {len_cm:g} cm, {gbps:g} Gb/s: {unknowns} unknowns; no de Bruijn "
                            f"cycle of orders {FIT_ORDERS} has {FIT_ROWS_PER_UNKNOWN} rows for each")
    cycle = prbs.de_bruijn(order)
    lead = n_taps - 1
    bits = [cycle[(k - lead) % rows] for k in range(lead + rows + FIT_EXTRA_BITS)]
    mod_from = (first_tap + MOD_SETTLE_UI) * ui
    mod_bits = min(len(bits), first_tap + MOD_SETTLE_UI + MOD_FIT_UI)
    return FitPlan(order=order, rows=rows, first_tap=first_tap, n_taps=n_taps, window_ui=window_ui,
                   pulse_n=pulse_n, unknowns=unknowns, bits=bits, stop=len(bits) * ui, mod_bits=mod_bits,
                   mod_from=mod_from, mod_to=(mod_bits - 1) * ui)


@dataclasses.dataclass
class FrontRun:
    """A front-end run on the transmitter's time: the slicer input and its phase-0 latch clock's crossing."""
    t: np.ndarray
    x: np.ndarray
    cross: float            # s, the mean rising mid-supply crossing of v(cki_p) (modulo the clock period)
    cross_q: float          # s, the same of v(ckq_p) (phase 1)
    lead: float             # s, the one-way channel's lead (pulse_lead), 0 for the channel itself
    bits: list
    clock_delay: float


def clock_cross(crossings, expect, period, what, tol=CROSS_TOL):
    """A clock's crossing instant from its measured rising crossings: expect plus the mean of each crossing's
    distance from expect + k period; raises for fewer than two crossings or one farther than tol."""
    c = np.asarray(crossings, dtype=float)
    if c.size < 2:
        raise BlockRunError(f"{what}: {c.size} rising crossings of the clock")
    off = c - expect - period * np.round((c - expect) / period)
    if np.max(np.abs(off)) > tol:
        raise BlockRunError(f"{what}: the clock crosses {off[np.argmax(np.abs(off))] * 1e12:+.2f} ps from "
                            f"{expect * 1e12:.2f} ps (modulo {period * 1e12:g} ps), more than {tol * 1e12:g} ps")
    return float(expect + np.mean(off))


def run_front_end(runs, parts, env, cs, bits, stop, name, len_cm, clock_delay=0.0, one_way=False):
    """A front-end run at Cs code cs sending `bits`, the bench clocks from clock_delay: through the one-way
    channel where pulse_lead allows it, or always with one_way (one_way_lead: the fit runs, which are to see the
    channel without its echo, as the model's pulses leave it out), its times given back on the transmitter's
    time (from_lead); its slicer input and its phase-0 and phase-1 latch clocks' crossings (clock_cross, against
    clock_delay + cki_cross and a UI later). Returns a FrontRun."""
    gbps, vdd = env["gbps"], env["vdd"]
    ui, period = 1e-9 / gbps, 4e-9 / gbps
    lead = one_way_lead(gbps, len_cm) if one_way else pulse_lead(gbps, len_cm, stop)
    wave = front_end_wave(runs, parts, env, cs, bits, stop - lead, name, len_cm, lead=lead, clock_delay=clock_delay,
                          extra=("v(cki_p)", "v(ckq_p)"))
    t_r = np.asarray(wave["time"], dtype=float)
    expect = clock_delay + sources.CLOCK_EDGE / 2 - lead
    try:
        cross = clock_cross(measure.crossings(t_r, wave["v(cki_p)"], vdd / 2, 0.1 * vdd), expect, period,
                            f"{name}: cki_p")
        cross_q = clock_cross(measure.crossings(t_r, wave["v(ckq_p)"], vdd / 2, 0.1 * vdd), expect + ui, period,
                              f"{name}: ckq_p")
    except measure.MeasureError as error:
        raise BlockRunError(f"{name}: {error}") from None
    t, x = from_lead(*_slicer(wave), lead)
    return FrontRun(t=t, x=x, cross=cross + lead, cross_q=cross_q + lead, lead=lead, bits=list(bits),
                    clock_delay=clock_delay)


def run_fit(runs, parts, env, cs, plan, len_cm):
    """The fit run of Cs code cs (plan: fit_plan)."""
    return run_front_end(runs, parts, env, cs, plan.bits, plan.stop, f"fe_cs{cs}", len_cm, one_way=True)


def run_modulation(runs, parts, env, k, plan, len_cm):
    """Modulation run k: MOD_CS, the first plan.mod_bits bits of the fit runs', the bench clocks MOD_DELAYS[k] of
    their period later."""
    delay = MOD_DELAYS[k] * 4e-9 / env["gbps"]
    return run_front_end(runs, parts, env, MOD_CS, plan.bits[:plan.mod_bits], plan.mod_bits * 1e-9 / env["gbps"],
                         f"fe_mod{k}", len_cm, clock_delay=delay, one_way=True)


def window_pulse(runs, parts, env, n, len_cm):
    """The window's check: an isolated bit's pulse at WINDOW_CS (PULSE_LEAD_BITS zeros, a one, zeros; and the same
    with the one a zero), p = (isolated - all minus) / 2 over n samples of PULSE_DT from the bit's launch, through
    the one-way channel (pulse_lead), checked by check_pulse_window. Returns (p, the last sample above
    PULSE_SHARE, s)."""
    ui = 1e-9 / env["gbps"]
    stop = PULSE_LEAD_BITS * ui + n * PULSE_DT + 2e-12
    got = {}
    for one in (True, False):
        bits = [0] * PULSE_LEAD_BITS + [1 if one else 0] + [0]
        run = run_front_end(runs, parts, env, WINDOW_CS, bits, stop, f"window_{'iso' if one else 'minus'}", len_cm)
        got[one] = (run.t, run.x)
    p = pulse_response(*got[True], *got[False], PULSE_LEAD_BITS * ui, PULSE_DT, n)
    return p, check_pulse_window(p, PULSE_DT, ui)


def run_check(runs, parts, env, plan, len_cm):
    """The held-out check's run: PRBS7 at CHECK_CS over the fit's taps, a PRBS7 period and FIT_EXTRA_BITS, the
    bench clocks CHECK_DELAY of their period later."""
    bits = prbs.prbs7(plan.n_taps - 1 + 127 + FIT_EXTRA_BITS)
    ui = 1e-9 / env["gbps"]
    return run_front_end(runs, parts, env, CHECK_CS, bits, len(bits) * ui, "fe_check", len_cm,
                         clock_delay=CHECK_DELAY * 4 * ui)


def from_lead(t, x, lead):
    """A run through the one-way channel on the transmitter's time: t + lead, with the operating point's value
    x[0] at 0 (before anything arrives the receiver sits at its operating point, clocked)."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if not lead > 0:
        return t, x
    if t.size == 0 or t[0] != 0.0:
        raise BlockRunError("a front-end run's waveform does not start at 0 s")
    return np.concatenate(([0.0], t + lead)), np.concatenate(([x[0]], x))


def front_end_wave(runs, parts, env, cs, bits, stop, name, len_cm, klu=None, lead=0.0, clock_delay=0.0, extra=()):
    """The front end's transient at Cs code cs, its vectors read (front_end_vectors and extra); with KLU
    (PULSE_KLU) a run that fails is made again with the default solver, its failed log kept as
    <name>_klu_failed.log and the rerun in runs.reruns. lead: through the one-way channel (pulse_lead);
    clock_delay: the bench clocks' start."""
    klu = PULSE_KLU if klu is None else klu

    def once(klu):
        run = run_for(env["gbps"], env["vdd"], stop, PULSE_STEP, f"{name}.txt", len_cm, klu=klu, lead=lead,
                      clock_delay=clock_delay)
        deck = lane_deck.front_end_deck(parts, cs, FRONT_END_ALPHA, bits, run, extra=extra)
        return runs.wave(deck, name, run.wrdata, ["time", *lane_deck.front_end_vectors(), *extra])

    if not klu:
        return once(False)
    wave, note = ngspice.klu_then_default(lambda: once(True), lambda error: once(False), runs.folder, name,
                                          BlockRunError, retry_if=lambda: not runs.abort.is_set())
    if note:
        with runs.lock:
            runs.reruns.append(note)
    return wave


def fit_code(run, factor, plan, ui):
    """The front end of one fit run (run_fit): the slicer input divided by factor(t) (the run's own 1 + m(t -
    cross)), then fitted three times (front_end_fit.fit_front_end): dc and taps alone, whose largest 1 ps sample
    centres the products; again with the products, whose largest sample is the window's centre t0; and once more
    centred on t0, the fit returned. Returns (fit, the first pass's peak, t0, the last fit's own peak)."""
    x = run.x / factor(run.t)
    args = (run.t, x, run.bits, ui, plan.first_tap, plan.n_taps, plan.n_taps - 1, plan.rows)
    seed = fe.pulse_peak(fe.fit_front_end(*args, t0=plan.first_tap * ui, products=False))
    t0 = fe.pulse_peak(fe.fit_front_end(*args, t0=seed))
    fit = fe.fit_front_end(*args, t0=t0)
    return fit, seed, t0, fe.pulse_peak(fit)


def modulation_of(runs_at, plan, period):
    """The clock load modulation (front_end_fit.fit_modulation) of MOD_CS's fit run and the modulation runs, each
    at its measured crossing, over plan's window."""
    return fe.fit_modulation([(r.t, r.x, r.cross) for r in runs_at], plan.mod_from, plan.mod_to, period)


def noise_deck(parts, env, cs, len_cm):
    """The front end's deck with a .noise analysis instead of its transient."""
    band = (NOISE_BAND[0], NOISE_BAND[1] or 3 * env["gbps"] * 1e9)
    run = run_for(env["gbps"], env["vdd"], 1e-9, 1e-12, "unused.txt", len_cm)
    deck = lane_deck.front_end_deck(parts, cs, FRONT_END_ALPHA, [0], run,
                                    title="Stabaud front end: noise at the slicer input")
    head, sep, _ = deck.partition("\n.tran ")
    if not sep:
        raise BlockRunError("front-end deck: no .tran line to replace")
    # .noise needs an AC value on its input source; the output noise does not depend on it
    source = "Vtx_p tx_vp 0 PWL("
    if head.count(source) != 1:
        raise BlockRunError(f"front-end deck: no `{source}` line to give an AC value")
    head = head.replace(source, "Vtx_p tx_vp 0 AC 1 PWL(")
    decades = math.log10(band[1] / band[0])
    control = [
        "* Sparse, not KLU: KLU breaks .noise",
        ".option sparse",
        f".noise v(slp,sln) vtx_p dec {NOISE_POINTS_PER_DECADE} {band[0]:.6g} {band[1]:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "setplot noise1",
        f"wrdata noise_cs{cs}.txt onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]
    return head + "\n" + "\n".join(control) + "\n", band, decades


def run_noise(runs, parts, env, cs, len_cm):
    deck, band, _ = noise_deck(parts, env, cs, len_cm)
    log = runs.spice(deck, f"noise_cs{cs}")
    wave = ngspice.read_wrdata(runs.folder / f"noise_cs{cs}.txt", ["frequency", "onoise_spectrum"])
    rms = integrated_noise(np.real(wave["frequency"]), wave["onoise_spectrum"])
    total = re.search(r"(?m)^onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not total:
        raise BlockRunError(f"noise_cs{cs}: the log prints no onoise_total")
    return rms, float(total[1]), band


def dac_deck(env, alpha_codes=ALPHA_DAC_CODES):
    """rdac7 instances at several codes, each loaded by the latch reference inputs it drives in the slice:
    the alpha DAC (at alpha_codes) by eight latches (four take outp on refp, four on refn), the adaptive DAC by
    one. Prints each instance's output difference and its two outputs."""
    lines = ["* Stabaud block runs: rdac7 volts per code at its latch loads",
             f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
             "vsup vdd 0 {vdd}", "vcm dcm 0 '0.5*vdd/0.7'",
             "* latch clocks static in reset (clk low, clkb high): the reference pins draw gate leakage only",
             "vclk ckl 0 0", "vclkb ckh 0 {vdd}"]
    probes = []
    for kind, codes, loads in (("a", tuple(alpha_codes), 8), ("d", DLEV_DAC_CODES, 1), ("n", (64,), 1)):
        for code in codes:
            tag = f"{kind}{code}"
            bits = lane_deck.bits_of(code, 7)
            lines.append(sources.code(f"c{tag}", bits, f"c{tag}_").rstrip("\n"))
            neg = "{vdd}" if kind == "n" else "0"
            lines.append(f"vneg{tag} neg{tag} 0 {neg}")
            pins = " ".join(f"c{tag}_{k}" for k in range(7))
            lines.append(f"xdac{tag} {pins} neg{tag} op{tag} on{tag} vdd 0 rdac7")
            lines.append(f"cwp{tag} op{tag} 0 {{{loads + 1}*cw_route*wscale*cscale}}")
            lines.append(f"cwn{tag} on{tag} 0 {{{loads + 1}*cw_route*wscale*cscale}}")
            for j in range(loads):
                refs = f"op{tag} on{tag}" if j % 2 == 0 else f"on{tag} op{tag}"
                lines.append(f"xl{tag}_{j} dcm dcm {refs} ckl ckh q{tag}_{j} qb{tag}_{j} vdd 0 dt_latch")
            probes.append((kind, code, tag))
    lines += [".control", "op"]
    for _, _, tag in probes:
        lines += [f"print v(op{tag})-v(on{tag})", f"print v(op{tag})", f"print v(on{tag})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def read_dac(log, probes):
    """({(kind, code): outp - outn V}, {(kind, code): (outp V, outn V)}) from the DAC run's log; raises for a
    missing value or outputs whose difference is not the printed one."""
    values, volts = {}, {}
    for kind, code, tag in probes:
        got = []
        for expr in (rf"v\(op{tag}\)-v\(on{tag}\)", rf"v\(op{tag}\)", rf"v\(on{tag}\)"):
            m = re.search(rf"(?m)^{expr}\s*=\s*([-+0-9.eE]+)", log)
            if not m:
                raise BlockRunError(f"dac: the log prints no output for {tag}")
            got.append(float(m[1]))
        if abs(got[1] - got[2] - got[0]) > 1e-6:
            raise BlockRunError(f"dac: {tag}'s outputs {got[1]:.6g} and {got[2]:.6g} V do not differ by "
                                f"{got[0]:.6g} V")
        values[(kind, code)] = got[0]
        volts[(kind, code)] = (got[1], got[2])
    return values, volts


def run_dac(runs, env, alpha_codes=ALPHA_DAC_CODES, name="dac"):
    """The DAC run (dac_deck): (alpha line fit, adaptive line fit, {(kind, code): difference V}, {(kind, code):
    (outp V, outn V)}); each fit (step V a code, intercept V, worst residual V) over its codes."""
    deck, probes = dac_deck(env, alpha_codes)
    values, volts = read_dac(runs.spice(deck, name), probes)
    a = line_fit(alpha_codes, [values[("a", c)] for c in alpha_codes])
    d = line_fit(DLEV_DAC_CODES, [values[("d", c)] for c in DLEV_DAC_CODES])
    for which, fit in (("alpha", a), ("dlev", d)):
        if not fit[0] > 0:
            raise BlockRunError(f"dac: the {which} DAC's step is {fit[0]:.4g} V a code, not positive")
    neg = values[("n", 64)] - d[1]
    if abs(neg + 64 * d[0]) > 0.05 * 64 * d[0]:
        raise BlockRunError(f"dac: with neg high the adaptive DAC gives {values[('n', 64)]:.4g} V at code 64, "
                            f"not the negative of {64 * d[0] + d[1]:.4g} V")
    return a, d, values, volts


def run_sigma(runs, env, pi_lin):
    """python/stabaud/sigma_runs.py's runs at the corner: (latch_noise V rms, clock_jitter s rms, details lines)."""
    return sigma_runs.run_sigma(runs, env, pi_lin)


# ---- latch offsets (python/stabaud/latch_offset.py)

# The model's nine latches (h0 l0 h1 l1 h2 l2 h3 l3 adaptive) take the mismatch offsets of dt_latch on these
# fixed seeds, one seed a latch in that order (the latch offset bench's own 30 seeds are 1 to 30).
LATCH_OFFSET_SEEDS = (101, 102, 103, 104, 105, 106, 107, 108, 109)


def run_latch_offsets(runs, env):
    """The input offset of a dt_latch on each of LATCH_OFFSET_SEEDS at the corner (one deck of nine latches a
    search round, python/stabaud/latch_offset.py, with the CTLE's output common mode from its own operating
    point): ([offset V of each model latch], details lines). An offset is the inp - inn at which q flips to 1
    with refp = refn, which is the sign model/dt_latch_m.sv gives latch_offset (q = 1 where
    x > vref + latch_offset)."""
    from stabaud import latch_offset
    sigvt = header_params(Path(env["header"]).read_text()).get("sigvt_fin")
    if sigvt is None:
        raise BlockRunError("header: no .param sigvt_fin (the latch offsets' mismatch)")
    def runner(deck, name):     # a failed run as latch_offset's own error, so that it reruns a KLU failure
        try:
            return runs.spice(deck, name)
        except BlockRunError as error:
            raise latch_offset.LatchOffsetError(str(error)) from None

    try:
        got = latch_offset.measure(env["header"], env["netlist"], runs.folder, LATCH_OFFSET_SEEDS, env["vdd"],
                                   env["gbps"], sigvt, ROOT / "circuits" / "ctle.spice", runner=runner,
                                   checks=False, tag="latch_offset")
    except latch_offset.LatchOffsetError as error:
        raise BlockRunError(f"latch offsets: {error}") from None
    offsets = [got.offsets[seed] for seed in LATCH_OFFSET_SEEDS]
    names = ("h0", "l0", "h1", "l1", "h2", "l2", "h3", "l3", "adaptive")
    lines = [f"latch offsets (sigvt_fin {sigvt:g} V a fin, seeds {LATCH_OFFSET_SEEDS[0]} to {LATCH_OFFSET_SEEDS[-1]}, "
             f"common mode {got.vcm:.4f} V): " +
             ", ".join(f"{n} {v * 1e3:+.3f} mV (seed {s})" for n, v, s in zip(names, offsets, LATCH_OFFSET_SEEDS))]
    return offsets, lines + list(got.reruns)


# ---- the latch threshold table (python/stabaud/latch_offset.py's reference latches)

def threshold_name(code):
    """The reference latch's name of a signed DAC code: t<code>, tm<code> for a negative one."""
    return f"t{code}" if code >= 0 else f"tm{-code}"


def check_codes(codes):
    """Signed alpha DAC codes (-127..127, a negative one the DAC's outputs swapped) as a list of ints, each once;
    raises otherwise."""
    if isinstance(codes, (str, bytes)) or not all(isinstance(c, (int, np.integer)) and not isinstance(c, bool)
                                                  for c in codes):
        raise BlockRunError(f"codes {codes!r}: whole DAC codes -127..127")
    out = [int(c) for c in codes]
    if not out or any(abs(c) > 127 for c in out) or len(set(out)) != len(out):
        raise BlockRunError(f"codes {codes!r}: at least one whole DAC code -127..127, each once")
    return out


def threshold_refs(volts, codes):
    """{reference latch name: (refp V, refn V)} of each signed code: the alpha DAC's outputs at |code| (volts:
    read_dac's), outp on refp for a code from 0, swapped for a negative one."""
    refs = {}
    for code in codes:
        op, on = volts[("a", abs(code))]
        refs[threshold_name(code)] = (op, on) if code >= 0 else (on, op)
    return refs


def run_thresholds(runs, env, refs, tag="latch_thr"):
    """The flip (inp - inn, V) of a plain dt_latch with refp and refn at each pair of refs ({name: (refp, refn)}),
    searched as latch_offset.py searches (its reference latches; the CTLE's output common mode from its own
    operating point): ({name: flip}, details lines)."""
    from stabaud import latch_offset

    def runner(deck, name):
        try:
            return runs.spice(deck, name)
        except BlockRunError as error:
            raise latch_offset.LatchOffsetError(str(error)) from None

    try:
        got = latch_offset.measure(env["header"], env["netlist"], runs.folder, [], env["vdd"], env["gbps"], 0.0,
                                   ROOT / "circuits" / "ctle.spice", runner=runner, checks=False, tag=tag,
                                   references=refs)
    except latch_offset.LatchOffsetError as error:
        raise BlockRunError(f"latch thresholds: {error}") from None
    return dict(got.flips), list(got.reruns), got.vcm


def threshold_table(runs, env, dac_job, details, tag=""):
    """The latch threshold table (interface C's latch_thr_ref and latch_thr) at THR_CODES from the alpha DAC's
    operating points (dac_job: run_dac's future): (the model's DAC output at each code, code x the line fit's step,
    the first 0; the flip at each, refp and refn at the DAC's two outputs there). Raises where a flip falls by more
    than THR_FALL under the one before."""
    alpha_fit, _, values, volts = dac_job.result()
    refs = threshold_refs(volts, THR_CODES)
    flips, reruns, vcm = run_thresholds(runs, env, refs)
    ref = [c * alpha_fit[0] for c in THR_CODES]
    thr = [flips[threshold_name(c)] for c in THR_CODES]
    where = f" ({tag})" if tag else ""
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(thr) < -THR_FALL):
        raise BlockRunError(f"latch thresholds{where}: references {ref}, flips {thr}: not rising")
    details.append(f"latch threshold table{where} (a plain dt_latch, refp and refn at the alpha DAC's outputs, input "
                   f"common mode {vcm:.4f} V), code: the model's DAC output (refp - refn measured) -> flip, mV: " +
                   ", ".join(f"{c}: {r * 1e3:.3f} ({values[('a', c)] * 1e3:.3f}) -> {f * 1e3:.3f}"
                             for c, r, f in zip(THR_CODES, ref, thr)))
    details.extend(f"{line}{where}" for line in reruns)
    return ref, thr


def threshold_flips(env, folder, codes, jobs=JOBS):
    """The held-out check of the latch threshold table: the flip of a plain dt_latch at each signed alpha DAC code
    of `codes` (a negative code: the DAC's outputs swapped), its refp and refn at the DAC's outputs from its own
    operating point run (eight latch loads), searched as threshold_table searches, all in `folder`. Returns
    [(code, refp - refn V, flip V)] in the order of codes."""
    env = check_env(env)
    codes = check_codes(codes)
    _check_jobs(jobs)
    runs = Runs(Path(folder).resolve(), jobs)
    _check_header(env, Path(env["header"]).read_text())
    _, _, _, volts = run_dac(runs, env, sorted({abs(c) for c in codes} | {0, 127}), name="dac_check")
    refs = threshold_refs(volts, codes)
    flips, _, _ = run_thresholds(runs, env, refs, tag="latch_thr_check")
    return [(c, refs[threshold_name(c)][0] - refs[threshold_name(c)][1], flips[threshold_name(c)]) for c in codes]


def front_end_checks(env, folder, codes, bits, clock_delay, jobs=JOBS, len_cm=20.0):
    """Transistor runs of the front-end deck for a check of the model's front end: at each Cs code of `codes`,
    `bits` (bit n launched at n ui) through the channel itself (its echo included, as the lane sees it), the bench
    clocks clock_delay later, all in `folder`. Returns {cs: FrontRun} (the slicer input on the transmitter's time
    and the measured clock crossings)."""
    env = check_env(env)
    codes = [int(c) for c in codes]
    if not codes or any(not 0 <= c < N_CS for c in codes) or len(set(codes)) != len(codes):
        raise BlockRunError(f"front-end check codes {codes!r}: Cs codes 0..{N_CS - 1}, at least one, none twice")
    _check_jobs(jobs)
    runs = Runs(Path(folder).resolve(), jobs)
    _check_header(env, Path(env["header"]).read_text())
    parts = _parts(env)
    stop = len(bits) * 1e-9 / env["gbps"]
    try:
        with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
            got = {cs: pool.submit(run_front_end, runs, parts, env, cs, list(bits), stop, f"check_cs{cs}", len_cm,
                                   clock_delay=clock_delay) for cs in codes}
            return {cs: job.result() for cs, job in got.items()}
    except BaseException:
        runs.abort.set()
        raise


# ---- interpolator and latch decks (python/stabaud/pi_decks.py; the latch decks in python/stabaud/block_decks.py)

EXTRA_PI_VECTORS = "v(ck180)"


def pi_pin_deck(pi_lin, tag, header, netlist, period, ports):
    text = pi_lin.pin_deck(header, netlist, period, ports)
    return _rewrite(text, "wrdata pins.txt ", f"wrdata pi_{tag}_pins.txt ", "pin")


def pi_code_deck(pi_lin, tag, code, header, netlist, period, pins):
    """pi_lin's code deck, its vectors written to a file of this run's own, with v(ck180) added last, at a
    largest step of PI_STEP_PS (pi_lin's too)."""
    text = pi_lin.code_deck(code, header, netlist, period, pins=pins, step_ps=PI_STEP_PS)
    vectors = "v(cki_p) v(ck0) v(pio_p) v(pio_n) i(vpi)"
    return _rewrite(text, f"wrdata code{code}.txt {vectors}",
                    f"wrdata pi_{tag}_code{code}.txt {vectors} {EXTRA_PI_VECTORS}", "code")


def pi_delays(data, pi_lin, vdd, period):
    """(delay to ck0, delay to ck180), each modulo the period, from a code deck's waveforms (the ck180
    column is the last one)."""
    p = pi_lin.delay_of(data, vdd, period)
    n = pi_lin.delay_of(data[:, [0, 1, data.shape[1] - 1]], vdd, period)
    return p, n


def search_flips(decide, offsets, bracket, rounds, per):
    """Flip points by rounds of probes: each round asks decide(round, {offset: [tau, ...]}) for `per` probe
    times splitting each offset's bracket evenly, and gets {offset: [(tau as run, decision), ...]}; the
    bracket narrows to the latest True and earliest False of every probe so far (flip_bracket). Returns
    {offset: (lo, hi, overlap)}, overlap True where the probes crossed (lo > hi is then given as (hi, lo))."""
    if per < 1 or rounds < 1:
        raise BlockRunError("flip search: needs at least one probe and one round")
    brackets = {d: (float(bracket[0]), float(bracket[1])) for d in offsets}
    overlap = {d: False for d in offsets}
    history = {d: [] for d in offsets}
    for rnd in range(rounds):
        asks = {d: next_probes(*brackets[d], per) for d in offsets if not overlap[d]}
        if not asks:
            break
        got = decide(rnd, asks)
        for d in asks:
            if d not in got or len(got[d]) != len(asks[d]):
                raise BlockRunError(f"flip search: round {rnd} gave no decision for every probe of offset {d}")
            history[d] += list(got[d])
            lo, hi = flip_bracket([h[0] for h in history[d]], [h[1] for h in history[d]])
            if lo >= hi:
                overlap[d] = True
                brackets[d] = (hi, lo)
            else:
                brackets[d] = (lo, hi)
    return {d: (*brackets[d], overlap[d]) for d in offsets}


def latch_search(runs, pi_lin, tag, header, netlist, period, ports, vdd, delay_p, delay_n, details, threshold=0.0,
                 offsets=LATCH_OFFSETS_MV, name=None, step_mv=LATCH_STEP_MV):
    """Flip points of the decision for each input offset of `offsets` (mV): {offset: flip tau, s}. threshold
    (V): the latches' refp - refn, +threshold on latches 0, 2, 4 and -threshold on 1, 3 (latch_thresholds);
    each step runs from t + d - step_mv to t + d + step_mv around its latch's threshold t (the DAC's volts).
    The runs are named <name>_r<round> (default latch_<tag>)."""
    name_base = name or f"latch_{tag}"
    thresholds = latch_thresholds(threshold, pi_lin.LATCHES)
    cross0 = sources.CLOCK_EDGE / 2
    stop = (pi_lin.SETTLE_CYCLES + pi_lin.MEASURE_CYCLES + 0.9) * period
    clocks = {n: ("ck0" if n in pi_lin.CLK_ON_CK0 else "ck180") for n in range(pi_lin.LATCHES)}
    guess = {"ck0": cross0 + delay_p, "ck180": cross0 + delay_n}
    slots = []   # (latch, cycle) probes: settled cycles whose decision is read before the run ends
    for n in range(pi_lin.LATCHES):
        first = guess[clocks[n]] % period
        for c in range(12):
            t = first + c * period
            if t >= pi_lin.SETTLE_CYCLES * period and t + LATCH_READ * period + 10e-12 <= stop:
                slots.append((n, c))
    slots.sort(key=lambda s: (s[1], s[0]))
    offsets = tuple(offsets)
    per = len(slots) // len(offsets)
    if per < 2:
        raise BlockRunError(f"latch {tag}: only {len(slots)} probes fit in the check deck's run")

    def decide(rnd, asks):
        plan = {}   # slot -> (offset, tau): the slots in time order, the offsets in turn
        for j, d in enumerate(offsets):
            for slot, tau in zip(slots[j::len(offsets)], asks.get(d, [])):
                plan[slot] = (d, tau)
        texts = {}
        for n in range(pi_lin.LATCHES):
            probes = []
            for (_, c), (d, tau) in sorted(((s, v) for s, v in plan.items() if s[0] == n), key=lambda x: x[0][1]):
                t_cross = guess[clocks[n]] % period + c * period
                lo = thresholds[n] + (d - step_mv) * 1e-3
                hi = thresholds[n] + (d + step_mv) * 1e-3
                probes.append((t_cross + tau, t_cross + period / 2 + 5e-12, lo, hi))
            if probes:
                texts[n] = latch_input_sources(n, probes, probes[0][2], threshold)
            else:    # a latch without a probe this round: held above its threshold
                texts[n] = latch_input_sources(n, [], thresholds[n] + 0.01, threshold)
        name = f"{name_base}_r{rnd}"
        data = runs.pi(pi_lin, name, latch_deck(pi_lin, name, header, netlist, period, ports, texts, threshold))
        t = data[:, 0]
        crossings = {k: pi_measure.crossings(t, data[:, col], vdd / 2, "rise") for k, col in (("ck0", 2), ("ck180", 6))}
        got = {d: [] for d in asks}
        for (n, c), (d, tau) in sorted(plan.items()):
            t_plan = guess[clocks[n]] % period + c * period
            near = crossings[clocks[n]]
            if near.size == 0:
                raise BlockRunError(f"{name}: no rising crossing of {clocks[n]}")
            t_cross = near[np.argmin(np.abs(near - t_plan))]
            if abs(t_cross - t_plan) > 5e-12:
                raise BlockRunError(f"{name}: {clocks[n]} crosses at {t_cross * 1e12:.2f} ps, "
                                    f"{(t_cross - t_plan) * 1e12:.2f} ps from the plan")
            level = float(np.interp(t_cross + LATCH_READ * period, t, data[:, 7 + n]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise BlockRunError(f"{name}: latch {n} undecided ({level:.3f} V) {LATCH_READ:g} period after its clock")
            got[d].append(((t_plan + tau) - t_cross, bool(level > vdd / 2)))
        return got

    found = search_flips(decide, offsets, LATCH_BRACKET, LATCH_ROUNDS, per)
    flips = {}
    for d, (lo, hi, overlap) in found.items():
        flips[d] = (lo + hi) / 2
        details.append(f"latch {tag} at threshold +-{threshold * 1e3:.2f} mV ({name_base}): offset {d:+.0f} mV: "
                       f"flip in [{lo * 1e12:.3f}, {hi * 1e12:.3f}] ps after the clk crossing"
                       f"{' (probes overlap)' if overlap else ''}")
    return flips


def pi_condition(runs, pi_lin, tag, header, netlist, period, ports, vdd, codes, details, first=None):
    """Pin capacitances, then the code decks at `codes`; returns (codes, raw delays p, raw delays n). first: a
    concurrent.futures.Future that is given (raw delay p, raw delay n) of codes[0] as soon as its run is read,
    before the other codes end (or the error that stopped it), for the runs that need that code alone."""
    try:
        pins = pi_lin.pin_capacitance(runs.pi(pi_lin, f"pi_{tag}_pins", pi_pin_deck(pi_lin, tag, header, netlist,
                                                                                  period, ports)), vdd, period)
        details.append(f"pi {tag}: latch clk pin {pins[0] * 1e15:.4f} fF, clkb pin {pins[1] * 1e15:.4f} fF")
        with concurrent.futures.ThreadPoolExecutor(max(2, len(codes))) as pool:
            jobs = {c: pool.submit(runs.pi, pi_lin, f"pi_{tag}_code{c}",
                                     pi_code_deck(pi_lin, tag, c, header, netlist, period, pins))
                    for c in codes}
            raw = {}
            for c, job in jobs.items():
                raw[c] = pi_delays(job.result(), pi_lin, vdd, period)
                if first is not None and c == codes[0]:
                    first.set_result(raw[c])
    except BaseException as error:
        if first is not None and not first.done():
            first.set_exception(error)
        raise
    return np.array(codes), np.array([raw[c][0] for c in codes]), np.array([raw[c][1] for c in codes])


# ---------------------------------------------------------------------------------------------- write_params

def interpolate_codes(known, count=N_CS):
    """{code: value} at some codes to a list at codes 0..count-1, linear between the nearest known codes
    (arrays element by element); every code must lie between two known ones."""
    codes = sorted(known)
    if not codes or codes[0] != 0 or codes[-1] != count - 1:
        raise BlockRunError(f"codes {codes}: the first and last code must be among them")
    out = []
    for c in range(count):
        if c in known:
            out.append(known[c])
            continue
        lo = max(k for k in codes if k < c)
        hi = min(k for k in codes if k > c)
        w = (c - lo) / (hi - lo)
        out.append((1 - w) * np.asarray(known[lo], dtype=float) + w * np.asarray(known[hi], dtype=float))
    return out


def _check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BlockRunError(f"jobs {jobs!r}: a count of at least 1")


def _check_header(env, header_text):
    found = header_params(header_text)
    for key in ("vdd", "gbps", "wscale"):
        if key not in found:
            raise BlockRunError(f"header: no .param {key}")
        if abs(found[key] - env[key]) > 1e-9 * max(1.0, abs(env[key])):
            raise BlockRunError(f"header: .param {key}={found[key]:g}, env {key} {env[key]:g}")


def _check_netlist(pi_lin, env):
    netlist_text = pi_lin.netlist_text(env["netlist"])
    for cell in ("rx_term", "ctle_stage", "dt_latch", "rdac7", "pi_slice", "clkbuf"):
        if pi_lin.subckt_ports(netlist_text, cell) is None:
            raise BlockRunError(f"{env['netlist']} holds no .subckt {cell}")
    return pi_lin.subckt_ports(netlist_text, "dt_latch")


def pi_and_latch(runs, pi_lin, tag, header, netlist, period, ports, vdd, codes, dac_job, details):
    """The interpolator at `codes` (codes[0] = 0), and beside the other codes, as soon as code 0's run is read, the
    latch's flips at a zero threshold (d = 0 and +-8 mV: the window) and its flip at +-alpha (d = 0;
    LATCH_ALPHA_CODE times the alpha DAC's step of the same condition, from dac_job), both searches at once: each
    needs code 0's delays alone (and the second the DAC's step). Returns (pi results, {offset: flip} at zero,
    flip at +-alpha, alpha V); the details in that order (the pins, the search at zero, the one at +-alpha)."""
    if not codes or codes[0] != 0:
        raise BlockRunError(f"pi {tag}: codes {codes[:3]}...: the latch searches need code 0 first")
    first = concurrent.futures.Future()
    lines = {"pi": [], "zero": [], "alpha": []}

    def zero():
        p, n = first.result()
        return latch_search(runs, pi_lin, tag, header, netlist, period, ports, vdd, p, n, lines["zero"])

    def alpha():
        p, n = first.result()
        alpha_v = LATCH_ALPHA_CODE * dac_job.result()[0][0]
        return latch_search(runs, pi_lin, tag, header, netlist, period, ports, vdd, p, n, lines["alpha"],
                            threshold=alpha_v, offsets=(0.0,), name=f"latch_alpha_{tag}",
                            step_mv=LATCH_ALPHA_STEP_MV)[0.0], alpha_v

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        pi_job = pool.submit(pi_condition, runs, pi_lin, tag, header, netlist, period, ports, vdd, list(codes),
                             lines["pi"], first)
        zero_job, alpha_job = pool.submit(zero), pool.submit(alpha)
        got = pi_job.result()
        flips = zero_job.result()
        at_alpha, alpha_v = alpha_job.result()
    for key in ("pi", "zero", "alpha"):
        details.extend(lines[key])
    return got, flips, at_alpha, alpha_v


def _fronts_of(fit_jobs, factor_of, plan, codes, ui, len_cm, details, tag=""):
    """The front end of each code from its fit run (fit_code; factor_of(run): that run's 1 + m(t - cross)):
    {cs: {"pulse": 1 ps samples of the written
    window, "xdc", "t0", "g": products x N_U at the file's pulse_dt}}, and the details."""
    dt = PULSE_DT * write_every(len_cm)
    nu = front_shape(ui, dt)["nu"]
    where = f" ({tag})" if tag else ""
    out = {}
    for cs in codes:
        run = fit_jobs[cs].result()
        fit, seed, t0, peak = fit_code(run, factor_of(run), plan, ui)
        pulse = fe.pulse_samples(fit, PULSE_DT, plan.pulse_n)
        k, main, post, pre = cursors(pulse, PULSE_DT, ui)
        last = np.abs(pulse[-int(round(ui / PULSE_DT)):]).max()
        out[cs] = {"pulse": pulse, "xdc": fit.xdc, "t0": t0, "g": fe.g_samples(fit, dt, nu)}
        details.append(
            f"front end cs {cs}{where}: de Bruijn order {plan.order} fit, {plan.rows} rows a phase at "
            f"{fe.FIT_STEP * 1e12:g} ps "
            f"phases, taps {plan.first_tap}..{plan.n_taps - 1}, {len(fit.masks) - len(fit.left_out)} of "
            f"{len(fit.masks)} products ({len(fit.left_out)} the same columns as taps, left to them: masks "
            f"{' '.join(str(fit.masks[j]) for j in fit.left_out) or 'none'}); residual rms "
            f"{fit.residual_rms * 1e3:.3f} mV, max {fit.residual_max * 1e3:.3f} mV; main {main * 1e3:.3f} mV at "
            f"{t0 * 1e12:.0f} ps (the window's centre; the linear pass's peak {seed * 1e12:.0f} ps, the last fit's "
            f"{peak * 1e12:.0f} ps), first post {post * 1e3:.3f} mV, first pre {pre * 1e3:.3f} mV; xdc "
            f"{fit.xdc * 1e3:.3f} mV (operating point {run.x[0] * 1e3:.3f} mV); written to "
            f"{(plan.pulse_n - 1) * PULSE_DT * 1e12:.0f} ps, its last UI at most {last / main:.2%} of the main cursor "
            f"(the fit's error there: the window's check is window_pulse's); clocks at "
            f"{run.cross * 1e12:.3f} ps (cki_cross "
            f"{sources.CLOCK_EDGE / 2 * 1e12:g} ps)")
    return out


def _noise_of(noise_jobs, cs_codes, details, tag=""):
    noise = {}
    where = f" ({tag})" if tag else ""
    for cs in cs_codes:
        rms, total, band = noise_jobs[cs].result()
        if abs(rms - total) > 0.02 * total:
            raise BlockRunError(f"noise cs {cs}{where}: integrated {rms:.4g} V against ngspice's total {total:.4g} V")
        noise[cs] = rms
        details.append(f"noise cs {cs}{where}: {rms * 1e6:.2f} uV rms from {band[0]:.3g} to {band[1]:.3g} Hz "
                       f"(ngspice's onoise_total {total * 1e6:.2f} uV)")
    return noise


def _dac_details(dac_job, details, tag=""):
    alpha_fit, dlev_fit, dac_values, _ = dac_job.result()
    where = f" ({tag})" if tag else ""
    details.append(f"alpha DAC{where}: {alpha_fit[0] * 1e3:.5f} mV a code, {alpha_fit[1] * 1e3:.4f} mV at code 0, "
                   f"worst residual {alpha_fit[2] * 1e3:.4f} mV (codes {ALPHA_DAC_CODES}, eight latch loads)")
    details.append(f"adaptive DAC{where}: {dlev_fit[0] * 1e3:.5f} mV a code, {dlev_fit[1] * 1e3:.4f} mV at code 0, "
                   f"worst residual {dlev_fit[2] * 1e3:.4f} mV; code 64 with neg high "
                   f"{dac_values[('n', 64)] * 1e3:.4f} mV")
    return alpha_fit, dlev_fit


def _latch_details(tag, result, details):
    """(instant at +-alpha, 10-90 % window at a zero threshold, instant at a zero threshold) of a condition."""
    _, flips, tsample, alpha_v = result
    width = aperture(flips[8.0], flips[-8.0])
    zero = flips[0.0]
    details.append(f"latch {tag}: sampling instant {tsample * 1e12:.3f} ps after the clk crossing at +-alpha "
                   f"code {LATCH_ALPHA_CODE} (+-{alpha_v * 1e3:.2f} mV, the alpha DAC's measured step), "
                   f"{zero * 1e12:.3f} ps at a zero threshold ({(tsample - zero) * 1e12:+.3f} ps "
                   f"at +-alpha); 10-90 % window {width * 1e12:.3f} ps (zero threshold)")
    return tsample, width, zero


def _spent(runs, wall0, cpu0, jobs, details):
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent_cpu = (cpu.ru_utime - cpu0.ru_utime) + (cpu.ru_stime - cpu0.ru_stime)
    spent_wall = time.time() - wall0
    groups = {}
    for name, seconds in runs.times.items():
        key = name.split(":")[-1].split("_")[0]
        groups[key] = groups.get(key, 0.0) + seconds
    details += runs.reruns
    details.append("run time: " + ", ".join(f"{k} {v:.0f} s" for k, v in sorted(groups.items())) +
                   f" (wall of each run, summed); ngspice CPU {spent_cpu:.0f} s, wall {spent_wall:.0f} s with {jobs} at once")
    return spent_cpu, spent_wall


def write_params(env, folder, len_cm=20.0, jobs=JOBS, cs_step=1, pi_end_step=PI_END_STEP, drift_ends=True,
                 linearity=True):
    """Run every block run at the corner of env in `folder` and write the corner's parameter file there
    (folder/model_params_<corner>.txt); with drift_ends (the default) then write_drift_params in the same folder
    for every Cs code, whose file (folder/model_params_<corner>_drift.txt) is returned. The details go to
    folder/blockruns_details.txt (and blockruns_drift_details.txt).

    jobs: ngspice runs at once, a whole count of at least 1. cs_step: the front end's fit and noise at every
    cs_step-th Cs code, at code 15 (and the fit at MOD_CS), the others interpolated linearly between them (1: every
    code simulated). pi_end_step: the interpolator's codes simulated at the ramp's ends (every pi_end_step-th; 1:
    all). drift_ends=False: the corner's set alone (a comment line at its top says so); linearity=False: the
    held-out check is not run (the details say so)."""
    env = check_env(env)
    folder = Path(folder).resolve()
    _check_jobs(jobs)
    if int(cs_step) != cs_step or not 1 <= cs_step < N_CS or int(pi_end_step) != pi_end_step or \
            not 1 <= pi_end_step <= PI_CODES // 2 or PI_CODES % pi_end_step:
        raise BlockRunError(f"cs_step {cs_step!r} or pi_end_step {pi_end_step!r}: not a usable step")
    for name, flag in (("drift_ends", drift_ends), ("linearity", linearity)):
        if not isinstance(flag, bool):
            raise BlockRunError(f"{name} {flag!r}: True or False")
    cs_codes = sorted(set(range(0, N_CS, int(cs_step))) | {N_CS - 1})
    corner = _write_corner(env, folder, len_cm, jobs, cs_codes, cs_codes, linearity).path
    if not drift_ends:
        return corner
    return write_drift_params(env, folder, corner, jobs=jobs, pi_end_step=pi_end_step)


class CornerSet:
    """The corner's parameter file of corner_set: path, its file; simulated, the Cs codes whose front end was fitted
    (the others interpolated linearly between them); add(codes): fit those of `codes` not yet fitted, write the
    file again with them, and return its path."""

    def __init__(self, path, simulated, add):
        self.path, self.simulated, self._add = path, simulated, add

    def add(self, codes):
        self.path, self.simulated = self._add(codes)
        return self.path


def corner_set(env, folder, cs_codes, len_cm=20.0, jobs=JOBS, linearity=True):
    """Every block run at the corner of env in `folder`, as write_params(drift_ends=False), but the front end's fit
    only at `cs_codes` (a list of Cs codes; 0, 15 and MOD_CS are always fitted) and its noise at every code: a
    CornerSet, whose add(codes) fits more codes on the same runs' clock load modulation and writes the file again.
    The file's comment lines and the details name the codes fitted. A model run whose trace shows only fitted
    codes gives what it would give on a set with every code fitted, as nothing it computes reads another code's
    front end."""
    env = check_env(env)
    _check_jobs(jobs)
    codes = _cs_list(cs_codes)
    if not isinstance(linearity, bool):
        raise BlockRunError(f"linearity {linearity!r}: True or False")
    # the held-out check compares the model at CHECK_CS with a run there: that code is fitted when it is run
    fitted = set(codes) | {0, N_CS - 1} | ({CHECK_CS} if linearity else set())
    return _write_corner(env, Path(folder).resolve(), len_cm, jobs, sorted(fitted), list(range(N_CS)), linearity)


def _cs_list(codes):
    try:
        out = [c for c in codes]
    except TypeError:
        raise BlockRunError(f"Cs codes {codes!r}: not a list of codes") from None
    if not out or any(isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < N_CS for c in out):
        raise BlockRunError(f"Cs codes {codes!r}: not a list of codes 0..{N_CS - 1}")
    return [int(c) for c in out]


def _write_corner(env, folder, len_cm, jobs, cs_codes, noise_codes, linearity):
    try:
        len_cm = float(len_cm)
    except (TypeError, ValueError):
        raise BlockRunError(f"channel length {len_cm!r}: not a number") from None
    wall0, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = Runs(folder, jobs)
    pi_lin = load_pi_lin()
    _check_header(env, Path(env["header"]).read_text())
    vdd, gbps = env["vdd"], env["gbps"]
    ui, period = 1e-9 / gbps, 4e-9 / gbps
    plan = fit_plan(gbps, len_cm)
    fit_codes = sorted(set(cs_codes) | {MOD_CS})      # the modulation needs MOD_CS's fit run
    ports = _check_netlist(pi_lin, env)
    parts = _parts(env)
    details, thr_lines = [], []
    try:
        with concurrent.futures.ThreadPoolExecutor(64) as pool:
            dac_job = pool.submit(run_dac, runs, env)
            pi_job = pool.submit(pi_and_latch, runs, pi_lin, "nominal", Path(env["header"]), env["netlist"], period,
                                 ports, vdd, list(range(PI_CODES)), dac_job, details)
            fit_jobs = {cs: pool.submit(run_fit, runs, parts, env, cs, plan, len_cm) for cs in fit_codes}
            mod_jobs = [pool.submit(run_modulation, runs, parts, env, k, plan, len_cm) for k in range(len(MOD_DELAYS))]
            check_job = pool.submit(run_check, runs, parts, env, plan, len_cm) if linearity else None
            window_job = pool.submit(window_pulse, runs, parts, env, plan.pulse_n, len_cm)
            noise_jobs = {cs: pool.submit(run_noise, runs, parts, env, cs, len_cm) for cs in noise_codes}
            offset_job = pool.submit(run_latch_offsets, runs, env)
            thr_job = pool.submit(threshold_table, runs, env, dac_job, thr_lines)
            sigma_job = pool.submit(run_sigma, runs, env, pi_lin)
            mod_runs = [fit_jobs[MOD_CS].result()] + [job.result() for job in mod_jobs]
            mod = modulation_of(mod_runs, plan, period)
            _modulation_details(mod, mod_runs, plan, period, details)
            factor = lambda run: lambda t: 1 + fe.modulation_at(mod.coef, t - run.cross, period)  # noqa: E731
            fronts = _fronts_of(fit_jobs, factor, plan, fit_codes, ui, len_cm, details)
            noise = _noise_of(noise_jobs, noise_codes, details)
            alpha_fit, dlev_fit = _dac_details(dac_job, details)
            thr_ref, thr = thr_job.result()
            details.extend(thr_lines)
            result = pi_job.result()
            latch_offsets, offset_lines = offset_job.result()
            details.extend(offset_lines)
            latch_noise, clock_jitter, sigma_lines = sigma_job.result()
            details.extend(sigma_lines)
            check_run = check_job.result() if check_job is not None else None
            window_p, window_end = window_job.result()
            wk, wmain, _, _ = cursors(window_p, PULSE_DT, ui)
            details.append(f"the window's check (window_pulse): an isolated bit's pulse at Cs {WINDOW_CS} through the "
                           f"one-way channel, main cursor {wmain * 1e3:.3f} mV at {wk * PULSE_DT * 1e12:.0f} ps, its "
                           f"last sample above {PULSE_SHARE:.1%} of it at {window_end * 1e12:.0f} ps, the window "
                           f"{(plan.pulse_n - 1) * PULSE_DT * 1e12:.0f} ps (at least {PULSE_GUARD_UI:g} UI after it)")
    except BaseException:
        runs.abort.set()
        raise
    _, raw_p, raw_n = result[0]
    delay_p = pi_measure.unwrap_delays(raw_p, period)
    delay_n = pair_delay(delay_p, raw_n, period)
    lin_pi = pi_measure.linearity(raw_p, period, PI_CODES)
    details.append(f"pi nominal: delay to ck0 at code 0 {delay_p[0] * 1e12:.3f} ps, span "
                   f"{(delay_p[-1] - delay_p[0]) * 1e12:.2f} ps, worst step {lin_pi['step_max'] * 1e12:.3f} ps, "
                   f"INL {lin_pi['inl'] * 1e12:.3f} ps, reversals {lin_pi['reversals']}")
    # the sampling instant at +-alpha (LATCH_ALPHA_CODE), as the DFE's latches run; the window at a zero threshold
    tsample, width, zero = _latch_details("nominal", result, details)
    alpha_v = result[3]
    noise = [float(v) for v in interpolate_codes(noise)]
    if len(noise_codes) < N_CS:
        details.append(f"Cs codes simulated for the noise: {noise_codes}; the others' noise interpolated linearly")
    _front_end_walls(runs, details)
    _spent(runs, wall0, cpu0, jobs, details)
    path = folder / f"model_params_{env['corner']}.txt"
    first = []      # the first writing's lines of the details: the held-out check's

    def write():
        codes = sorted(fronts)
        lines = [] if len(codes) == N_CS else [
            f"Cs codes simulated for the front end: {codes}; the others' pulses, products, window centres and xdc "
            "interpolated linearly"]
        front = {key: interpolate_codes({cs: f[key] for cs, f in fronts.items()})
                 for key in ("pulse", "xdc", "t0", "g")}
        written, written_dt = written_pulses(dict(enumerate(front["pulse"])), len_cm, ui, check=False)
        if written_dt != PULSE_DT:
            lines.append(f"pulses written every {written_dt * 1e12:g} ps (one 1 ps sample in "
                         f"{round(written_dt / PULSE_DT)} at {len_cm:g} cm), {len(written[0])} samples each")
        shape = front_shape(ui, written_dt)
        values = {
            "ui": ui, "vdd": vdd, "len_cm": len_cm, "pulse_dt": written_dt, "pulse_n": len(written[0]),
            **{f"pulse_cs{cs}": written[cs] for cs in range(N_CS)},
            "xdc_cs": [float(v) for v in front["xdc"]], "noise_rms_cs": noise,
            # python/stabaud/sigma_runs.py: kT/C over the first stage's gain; the clock path's noise over its slopes
            "latch_noise": latch_noise, "clock_jitter": clock_jitter,
            "fe_win": fe.WIN, "vt_masks": fe.masks(), "vt_nu": shape["nu"],
            "vt_t0_cs": [float(v) for v in front["t0"]],
            **{f"vt_cs{cs}": np.asarray(front["g"][cs]).ravel() for cs in range(N_CS)},
            "clk_mod": fe.share_samples(fe.latch_share(mod.coef), written_dt, shape["mod"], period),
            "clock_delay": lane_clock_delay(), "cki_cross": sources.CLOCK_EDGE / 2,
            "pi_delay_p": delay_p, "pi_delay_n": delay_n,
            "latch_tsample": tsample, "latch_aperture": width,
            # ASAP7 has no mismatch models: each model latch takes the measured offset of a dt_latch on a fixed seed
            # (run_latch_offsets, LATCH_OFFSET_SEEDS), the sign model/dt_latch_m.sv gives it
            "latch_offset": latch_offsets,
            "dac_step": alpha_fit[0], "dlev_step": dlev_fit[0], "latch_thr_ref": thr_ref, "latch_thr": thr,
        }
        if not first:
            first.append(_check(check_run, values, period, details))
        check = first[0]
        comments = [
            f"Stabaud model parameters at corner {env['corner']} ({env['process']}, {vdd:g} V, {env['temp']:g} C, "
            f"wscale {env['wscale']:g}), channel {len_cm:g} cm.",
            NO_DRIFT_ENDS_NOTE,
            "Generated by python/stabaud/blockruns.py (write_params) from ngspice runs of the blocks on transistors;",
            "do not edit by hand. Items, units and order: interface C of the model (name count values, SI units).",
            f"front end: a least-squares fit of one de Bruijn cycle of order {plan.order} of the front end with nine "
            f"latch loads at "
            f"each Cs code ({fe.FIT_STEP * 1e12:g} ps phases): xdc, the pulse (taps, {written_dt * 1e12:g} ps samples "
            f"from the bit's launch) and the {len(fe.masks())} odd products of bits n*-{fe.WIN}..n*+{fe.WIN} around "
            f"vt_t0_cs, on the slicer input divided by the runs' clock load modulation (clk_mod: one latch's share, "
            f"from runs at Cs {MOD_CS} with the bench clocks at {len(MOD_DELAYS) + 1} instants); noise integrated "
            f"{NOISE_BAND[0]:.3g} Hz to 3 x the baud rate.",
            f"latch_tsample: the latch's flip at +-alpha code {LATCH_ALPHA_CODE} ({alpha_v * 1e3:.2f} mV); at a zero "
            f"threshold its instant is {zero * 1e12:.3f} ps; latch_aperture at a zero threshold.",
            f"latch_offset: dt_latch's mismatch offset on seeds {LATCH_OFFSET_SEEDS[0]} to "
            f"{LATCH_OFFSET_SEEDS[-1]} (h0 l0 h1 l1 h2 l2 h3 l3 adaptive; python/stabaud/latch_offset.py)." +
            ("" if len(codes) == N_CS else f" Cs codes simulated {codes}, the others interpolated."),
            f"latch_thr: a plain dt_latch's flip with refp and refn at the alpha DAC's outputs at codes "
            f"{' '.join(map(str, THR_CODES))} (latch_thr_ref: their difference, the first 0).",
            (f"held-out check at cs {CHECK_CS}: a PRBS7 run with the clocks {CHECK_DELAY * period * 1e12:g} ps "
             f"later, against the model's front end: error rms {check['rms'] * 1e3:.3f} mV, max "
             f"{check['max'] * 1e3:.3f} mV (at the window's centre {check['rms_at'] * 1e3:.3f}, "
             f"{check['max_at'] * 1e3:.3f} mV)." if check is not None
             else f"held-out check at cs {CHECK_CS}: not run."),
        ]
        path.write_text(format_params(values, comments))
        (folder / "blockruns_details.txt").write_text("\n".join(comments + [""] + details + lines) + "\n")
        read_params(path)
        return path, codes

    def add(more):
        more = sorted(set(_cs_list(more)) - set(fronts))
        if more:
            wall, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
            again = Runs(folder, jobs)
            with concurrent.futures.ThreadPoolExecutor(64) as pool:
                jobs_of = {cs: pool.submit(run_fit, again, parts, env, cs, plan, len_cm) for cs in more}
                try:
                    fronts.update(_fronts_of(jobs_of, factor, plan, more, ui, len_cm, details, tag="added"))
                except BaseException:
                    again.abort.set()
                    raise
            _spent(again, wall, cpu, jobs, details)
        return write()

    return CornerSet(*write(), add)


def _modulation_details(mod, mod_runs, plan, period, details):
    """The clock load modulation's details: the runs' clocks, the fit, m and one latch's mu."""
    tau = np.arange(0, period, PULSE_DT)
    m = fe.modulation_at(mod.coef, tau, period)
    mu = fe.modulation_at(fe.latch_share(mod.coef), tau, period)
    h = int(np.argmin(mod.spread)) + 1
    details.append(
        f"clock load modulation at Cs {MOD_CS}: its fit run and {len(MOD_DELAYS)} runs of the first {plan.mod_bits} "
        f"of its bits with the bench clocks " + ", ".join(f"{r.clock_delay * 1e12:.3f}" for r in mod_runs) +
        " ps later; phase-0 latch clocks crossing at " + ", ".join(f"{r.cross * 1e12:.3f}" for r in mod_runs) +
        f" ps (clock delay + cki_cross {sources.CLOCK_EDGE / 2 * 1e12:g} ps " +
        ", ".join(f"{(r.cross - r.clock_delay - sources.CLOCK_EDGE / 2) * 1e12:+.3f}" for r in mod_runs) +
        " ps), phase 1's " + ", ".join(f"{(r.cross_q - r.cross) * 1e12:.3f}" for r in mod_runs) +
        f" ps after; m to harmonic {fe.MOD_ORDER} (smallest phase spread {mod.spread.min():.3f} at harmonic {h}), "
        f"{mod.rounds} rounds, residual rms {mod.residual_rms * 1e3:.3f} mV from {plan.mod_from * 1e9:.3f} to "
        f"{plan.mod_to * 1e9:.3f} ns; m rms {np.sqrt(np.mean(m ** 2)):.3%}, {m.min():+.3%} at "
        f"{np.argmin(m) * PULSE_DT * 1e12:.0f} ps to {m.max():+.3%} at {np.argmax(m) * PULSE_DT * 1e12:.0f} ps; "
        f"one latch's share mu (m's harmonics over the latches a phase, 3 2 2 2: 9 at the multiples of 4, 1 "
        f"elsewhere) rms {np.sqrt(np.mean(mu ** 2)):.3%}, {mu.min():+.3%} at {np.argmin(mu) * PULSE_DT * 1e12:.0f} "
        f"ps to {mu.max():+.3%} at {np.argmax(mu) * PULSE_DT * 1e12:.0f} ps after its clk's rising crossing")


def model_x(values, cs, run, period):
    """The model's slicer input at a front-end run's times: front_end_v (1 + the nine latches' modulation from
    clk_mod at the run's measured crossing)."""
    bits = run.bits
    return lambda t: fe.front_end_v(values, cs, bits, t) * fe.load_factor(
        np.asarray(values["clk_mod"], dtype=float), float(values["pulse_dt"]), period, [run.cross], t)


def _check(run, values, period, details):
    """The held-out check (run_check) against the model's x(t): error rms and max over 1 ps from the end of its
    taps' first reach to the end of its last whole window, and at each bit's window centre."""
    if run is None:
        details.append(f"held-out check at cs {CHECK_CS}: not run (write_params linearity=False); no item of the "
                       "file comes from it")
        return None
    ui, dt = float(values["ui"]), float(values["pulse_dt"])
    n = np.asarray(values[f"pulse_cs{CHECK_CS}"]).size
    start = math.ceil((n - 1) * dt / ui) * ui
    last = (len(run.bits) - fe.WIN - 1) * ui
    times = np.arange(start, last, PULSE_DT)
    predict = model_x(values, CHECK_CS, run, period)
    err = np.interp(times, run.t, run.x) - predict(times)
    t0 = float(values["vt_t0_cs"][CHECK_CS])
    at = np.arange(math.ceil((start - t0) / ui), math.floor((last - t0) / ui)) * ui + t0
    err_at = np.interp(at, run.t, run.x) - predict(at)
    out = {"rms": float(np.sqrt(np.mean(err ** 2))), "max": float(np.max(np.abs(err))),
           "rms_at": float(np.sqrt(np.mean(err_at ** 2))), "max_at": float(np.max(np.abs(err_at)))}
    details.append(f"held-out check at cs {CHECK_CS}: PRBS7 {len(run.bits)} bits, the bench clocks "
                   f"{run.clock_delay * 1e12:.3f} ps later (crossing at {run.cross * 1e12:.3f} ps), slicer input "
                   f"against the model's front_end_v x (1 + the latches' clk_mod) from {start * 1e9:.3f} to "
                   f"{last * 1e9:.3f} ns: error rms {out['rms'] * 1e3:.3f} mV, max {out['max'] * 1e3:.3f} mV; at "
                   f"the window's centre ({at.size} bits) rms {out['rms_at'] * 1e3:.3f} mV, max "
                   f"{out['max_at'] * 1e3:.3f} mV")
    return out


def _front_end_walls(runs, details):
    walls = {name: sec for name, sec in runs.times.items() if name.split(":")[-1].startswith("fe_")}
    if walls:
        details.append("front-end runs' wall: " +
                       ", ".join(f"{name} {sec:.1f} s" for name, sec in sorted(walls.items())))


def write_drift_params(env, folder, params, cs_codes=None, jobs=JOBS, pi_end_step=PI_END_STEP):
    """The block runs at the drift ramp's two ends (RAMP: the corner's header with the supply and temperature
    of each end) in `folder` (sub-folders start and end), and a new parameter file
    folder/model_params_<corner>_drift.txt: every item of `params` (the corner's set: a path, whose comment lines
    are kept, or read_params' dict; it must hold no ends) and every end item (item_counts): the front end's
    pulses, products, window centres, xdc and noise at `cs_codes` (None: every Cs code; the codes listed as
    drift_cs; each end's fit runs divided by the corner's clock load modulation, clk_mod, at the run's own
    crossings), the interpolator tables (every pi_end_step-th code simulated, the others by interpolation of the
    difference from the corner's delays), the latch's instant at +-alpha and window, the latch offsets on the same
    seeds, both DAC steps and the latch threshold table. Returns the file's path; the details go to
    folder/blockruns_drift_details.txt."""
    env = check_env(env)
    folder = Path(folder).resolve()
    _check_jobs(jobs)
    if int(pi_end_step) != pi_end_step or not 1 <= pi_end_step <= PI_CODES // 2 or PI_CODES % pi_end_step:
        raise BlockRunError(f"pi_end_step {pi_end_step!r}: not a usable step")
    comments_in = []
    if isinstance(params, (str, Path)):
        source = Path(params)
        params = read_params(source)
        for line in source.read_text().splitlines():
            if not line.startswith("#"):
                break
            if NO_DRIFT_ENDS_NOTE not in line:
                comments_in.append(line[1:].strip())
    if not isinstance(params, dict):
        raise BlockRunError(f"params {type(params).__name__}: the corner's set, a path or read_params' dict")
    if has_drift_ends(params):
        raise BlockRunError("params: the set already holds drift ramp ends; write_drift_params takes the corner's set")
    missing = [name for name, _ in item_counts(2, sigma=False) if name not in params]
    if missing:
        raise BlockRunError(f"params: {', '.join(missing)} missing")
    check_front_items(params, "params")
    if cs_codes is None:
        codes = list(range(N_CS))
    else:
        if isinstance(cs_codes, (str, bytes)) or not all(isinstance(c, (int, np.integer)) and not isinstance(c, bool)
                                                         for c in cs_codes):
            raise BlockRunError(f"cs_codes {cs_codes!r}: Cs codes 0..{N_CS - 1}")
        codes = check_drift_codes(sorted(int(c) for c in cs_codes), "cs_codes")
        if len(set(codes)) != len(list(cs_codes)):
            raise BlockRunError(f"cs_codes {cs_codes!r}: a code given twice")
    vdd, gbps = env["vdd"], env["gbps"]
    ui, period = 1e-9 / gbps, 4e-9 / gbps
    if abs(params["ui"] - ui) > 1e-6 * ui or abs(params["vdd"] - vdd) > 1e-9:
        raise BlockRunError(f"params: ui {params['ui']:g} s and vdd {params['vdd']:g} V, env {ui:g} s and {vdd:g} V")
    len_cm = float(params["len_cm"])
    wall0, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    header_text = Path(env["header"]).read_text()
    _check_header(env, header_text)
    pi_lin = load_pi_lin()
    ports = _check_netlist(pi_lin, env)
    plan = fit_plan(gbps, len_cm)
    clk_mod = np.asarray(params["clk_mod"], dtype=float)
    runs = Runs(folder, jobs)
    envs, subs = {}, {}
    for tag in RAMP_TAGS:
        v, temp = RAMP[tag]
        path = folder / f"header_{tag}.spice"
        path.write_text(ramp_header(header_text, v, temp))
        envs[tag] = {**env, "header": path.resolve(), "vdd": v, "temp": temp}
        subs[tag] = runs.sub(tag)
    details = []
    jobs_of = {}
    thr_lines = {tag: [] for tag in RAMP_TAGS}

    def factor_of(run):    # the corner's modulation at the run's own crossings
        return lambda t: fe.load_factor(clk_mod, float(params["pulse_dt"]), period, [run.cross], t)

    try:
        with concurrent.futures.ThreadPoolExecutor(64) as pool:
            for tag in RAMP_TAGS:
                e, r = envs[tag], subs[tag]
                parts = _parts(e)
                dac_job = pool.submit(run_dac, r, e)
                jobs_of[tag] = {
                    "dac": dac_job,
                    "pi": pool.submit(pi_and_latch, r, pi_lin, tag, e["header"], e["netlist"], period, ports,
                                      e["vdd"], list(range(0, PI_CODES, int(pi_end_step))), dac_job, details),
                    "fit": {cs: pool.submit(run_fit, r, parts, e, cs, plan, len_cm) for cs in codes},
                    "noise": {cs: pool.submit(run_noise, r, parts, e, cs, len_cm) for cs in codes},
                    "offsets": pool.submit(run_latch_offsets, r, e),
                    "thr": pool.submit(threshold_table, r, e, dac_job, thr_lines[tag], tag),
                }
            got = {}
            for tag in RAMP_TAGS:
                j = jobs_of[tag]
                fronts = _fronts_of(j["fit"], factor_of, plan, codes, ui, len_cm, details, tag)
                noise = _noise_of(j["noise"], codes, details, tag)
                alpha_fit, dlev_fit = _dac_details(j["dac"], details, tag)
                thr = j["thr"].result()
                details.extend(thr_lines[tag])
                result = j["pi"].result()
                offsets, offset_lines = j["offsets"].result()
                details.extend(f"{line} ({tag})" for line in offset_lines)
                got[tag] = (fronts, noise, alpha_fit, dlev_fit, result, offsets, thr)
    except BaseException:
        runs.abort.set()
        raise

    values = dict(params)
    values.update({"drift_cs": codes, "drift_vdd": [RAMP[t][0] for t in RAMP_TAGS],
                   "drift_temp": [RAMP[t][1] for t in RAMP_TAGS]})
    windows = {}
    for tag in RAMP_TAGS:
        fronts, noise, alpha_fit, dlev_fit, result, offsets, thr = got[tag]
        written, written_dt = written_pulses({cs: f["pulse"] for cs, f in fronts.items()}, len_cm, ui,
                                             check=False)
        if written_dt != params["pulse_dt"] or any(len(w) != int(params["pulse_n"]) for w in written.values()):
            raise BlockRunError(f"pulses at the ramp's {tag}: {len(written[codes[0]])} samples of {written_dt:g} s, "
                                f"the corner's set {int(params['pulse_n'])} of {params['pulse_dt']:g} s")
        pcodes, rp, rn = result[0]
        ep = end_delays(params["pi_delay_p"], pcodes, rp, period)
        en = end_delays(params["pi_delay_n"], pcodes, rn, period)
        details.append(f"pi {tag} ({RAMP[tag][0]:g} V, {RAMP[tag][1]:g} C): codes {pcodes[0]}..{pcodes[-1]} step "
                       f"{pi_end_step} simulated; ck0 moves {np.mean(ep - params['pi_delay_p']) * 1e12:+.3f} ps on "
                       f"average ({np.min(ep - params['pi_delay_p']) * 1e12:+.3f} to "
                       f"{np.max(ep - params['pi_delay_p']) * 1e12:+.3f})")
        tsample, width, _ = _latch_details(tag, result, details)
        windows[tag] = width
        if np.atleast_1d(params["latch_thr_ref"]).size != len(thr[0]):
            raise BlockRunError(f"latch thresholds at the ramp's {tag}: {len(thr[0])} points, the corner's set "
                                f"{np.atleast_1d(params['latch_thr_ref']).size}")
        values.update({f"pulse_cs{cs}_{tag}": written[cs] for cs in codes})
        values.update({f"vt_cs{cs}_{tag}": np.asarray(fronts[cs]["g"]).ravel() for cs in codes})
        values.update({f"xdc_cs_{tag}": [fronts[cs]["xdc"] for cs in codes],
                       f"vt_t0_cs_{tag}": [fronts[cs]["t0"] for cs in codes],
                       f"noise_rms_cs_{tag}": [noise[cs] for cs in codes],
                       f"pi_delay_p_{tag}": ep, f"pi_delay_n_{tag}": en, f"latch_tsample_{tag}": tsample,
                       f"latch_aperture_{tag}": width, f"latch_offset_{tag}": offsets,
                       f"dac_step_{tag}": alpha_fit[0], f"dlev_step_{tag}": dlev_fit[0],
                       f"latch_thr_ref_{tag}": thr[0], f"latch_thr_{tag}": thr[1]})
    for name, corner_value in (("latch_tsample", params["latch_tsample"]), ("dac_step", params["dac_step"])):
        details.append(f"{name}: start {values[name + '_start']:.6g}, corner {corner_value:.6g}, end "
                       f"{values[name + '_end']:.6g}")
    _front_end_walls(runs, details)
    spent_cpu, spent_wall = _spent(runs, wall0, cpu0, jobs, details)
    comments = comments_in + [
        f"Drift ramp ends by python/stabaud/blockruns.py (write_drift_params) from ngspice runs of the blocks on "
        f"transistors at the corner's process and wscale with the supply and temperature of each end: start "
        f"{RAMP['start'][0]:g} V {RAMP['start'][1]:g} C, end {RAMP['end'][0]:g} V {RAMP['end'][1]:g} C; the front "
        f"end's fit (pulses, products, window centres, xdc; each end's runs divided by the corner's clk_mod) and "
        f"noise at Cs {' '.join(str(c) for c in codes)} (drift_cs), the interpolator at every "
        f"{pi_end_step}th code (the others interpolated), the latch's instant at +-alpha code {LATCH_ALPHA_CODE} of "
        f"each end's DAC and its window, the latch offsets on the same seeds, both DAC steps, the latch threshold "
        f"table at each end's DAC outputs; latch 10-90 % window at the start {windows['start'] * 1e12:.3f} ps, end "
        f"{windows['end'] * 1e12:.3f} ps.",
    ]
    path = folder / f"model_params_{env['corner']}_drift.txt"
    path.write_text(format_params(values, comments))
    (folder / "blockruns_drift_details.txt").write_text("\n".join(comments + [""] + details) + "\n")
    read_params(path)
    return path
