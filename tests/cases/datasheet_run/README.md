# A cut-down sign-off run for scripts/datasheet.py and scripts/plot_jtol.py

Made for tests/python/test_datasheet.py: `config/` is a small configuration of the layout of
signoff/stabaud.toml (it includes `limits.toml` beside it; `pending` is its pending list), `run/` the folder of
one run of it (`report.json`, `spec/values.csv` and each bench's folder at each point, each file holding only
what the datasheet reads). No simulation made them; the figures are chosen so that a wrong pick shows.

Known answers:

- values.csv, min / typ (tt) / max with the point: `ctle_boost_highest` tt 13.8, ss 12.3, ff 14.5 gives
  12.3 (ss) / 13.8 / 14.5 (ff); `jtol` tt 0.49, ss 0.6, ff 0.45 (the other order) gives 0.45 (ff) / 0.49 /
  0.6 (ss). `eye_slow` is judged at ss only (190), `eye_slow_wires2x` at ss wscale=2 (170), the stretch row
  `prbs_20g` at tt gbps=20 (0), the project's row `ctle_boost_highest_wires2x` at ss wscale=2 (11.1).
- report.json: every row met but `latch_offset` (20, 21, 19 mV against at most 12: missed, pending with
  OFFSET-REASON) and `flow_violations` (no flow bench: not measured, pending with FLOW-REASON); `prbs_20g` met by
  the spec check's stretch note. `config/pending` has four rows: the two above, `flow` (FLOW-BENCH-REASON) and
  `fault_logic` (FAULT-REASON).
- lane (`spec/lane/POINT/`): at tt, ss, ff, ss_wscale_2, tt_gbps_20 the eye 250, 190, 260, 170, 256 mVppd, the
  model's eye 260, 209, 265.2, 187, 252 mVppd, the bathtub's noise 1.25, 1.2, 1.3, 1.09, 1.32 mV rms with 0.01
  UI rms of random jitter, hopen at 1e-12 48, 49, 47, 49.5, 37 ps; the channel 20 cm in every lane.cir; at tt the
  budget 0.1875 pJ/bit (1000 + 800 + 1200 = 3000 uW) and budget_vs_lane_pct -6.25.
- model (`spec/model/CORNER/`): jitter tolerance at 1, 10, 40 MHz tt 1.7, 0.49, 0.55; ss 1.6, 0.7, 0.6; ff 1.5,
  0.45, 0.5 UIpp (worst 0.49, 0.6, 0.45), rj 0.01 UI rms, BER 1e-6, the jitter run's input noise 1.22 (Cs 8),
  1.2 (Cs 6), 1.36 mV (Cs 15); beyond the row at 100 MHz tt 0.52, ss 0.58, ff none; the latch noise 0.13,
  0.18, 0.11 mV rms and the clock jitter 0.27, 0.47, 0.16 ps rms; the drift at tt (pii travel up 4, down -3,
  least margin up 60.8, down 62.9 mV, at +100 ppm 0 errors in 10,000,064 bits) and ss (pii 5 and 6, margins 79.5
  and 41.2 mV, 10,000,192 bits at +100 ppm), none at ff (a drift not run: its cells say so).
- latch_offset: worst seed 2 +20 mV at tt, seed 1 -21 mV at ss, seed 3 +19 mV at ff, three seeds each.
- logic: training on 20 cm, the lossy channel 60 cm, its check lossy_times_out ok.
