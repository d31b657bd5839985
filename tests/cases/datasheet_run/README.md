# A cut-down sign-off run for scripts/datasheet.py and scripts/plot_jtol.py

Made for tests/python/test_datasheet.py: `run/` stands for the folder of one sign-off run, with the files the
datasheet and the plot read and only what they read of each: `report.json` (laid out as sign-off writes it:
verdict, checks, the spec check's items and its stretch note, figures), `spec/table.md` and `spec/values.csv` as
sign-off writes them, the lane bench's `lane_summary.json` at each point and the model bench's `model_summary.json`
and `model_details.txt` at each corner. No simulation made them; the figures are chosen so that a wrong pick shows.

Known answers:

- values.csv, min / typ (tt) / max with the point: `ctle_boost_highest` tt 13.8, ss 12.3, ff 14.5 gives
  12.3 (ss) / 13.8 / 14.5 (ff); `jtol` tt 0.49, ss 0.6, ff 0.45 (the other order) gives 0.45 (ff) / 0.49 /
  0.6 (ss); `latch_offset` tt 20, ss 21, ff 19 mV gives 19 (ff) / 20 / 21 (ss). `eye_slow` is judged at ss only
  (190), `eye_slow_wires2x` at ss wscale=2 (170), the stretch row `prbs_20g` at tt gbps=20 (0),
  `ctle_boost_highest_wires2x` at ss wscale=2 (11.1), `logic_lossy_channel` at tt (1, netlist "configured": its
  source is the model).
- report.json: every row passed but `latch_offset` (fail, pending with OFFSET-REASON) and `flow_violations` (no
  flow bench: not measured, pending with FLOW-REASON); `prbs_20g` met by the spec check's stretch note. No key
  figure row beyond those (`train_time`, `pi_step`, ...) is in the run.
- table.md: the ten rows in sign-off's order, the stretch row ninth, before `ctle_boost_highest_wires2x`, whose
  words hold an escaped `|`.
- lane codes (cs, alpha, dlev, pii, pia): tt 9, 49, 78, 4, 9; ss 6, 36, 57, 5, 10; ff 13, 54, 88, 61, 1;
  tt gbps=20 11, 51, 77, 1, 4; ss wscale=2 6, 34, 54, 62, 5. The model's training: Cs 8, 6, 15 at tt, ss, ff, the
  other codes 40, 70, 4, 9.
- model (`spec/model/CORNER/`): jitter tolerance at 1, 10, 40 MHz tt 1.7, 0.49, 0.55; ss 1.6, 0.7, 0.6; ff 1.5,
  0.45, 0.5 UIpp (worst 0.49, 0.6, 0.45), rj 0.01 UI rms, BER 1e-6, the jitter run's input noise 1.22 (Cs 8),
  1.2 (Cs 6), 1.36 mV (Cs 15); beyond the row at 100 MHz tt 0.52, ss 0.58, ff none; the latch noise 0.13,
  0.18, 0.11 mV rms and the clock jitter 0.27, 0.47, 0.16 ps rms.
