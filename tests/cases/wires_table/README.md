# Synthetic folders for scripts/wires_table.py

Inputs of tests/python/test_wires_table.py, committed as they are: the layout of one sign-off run (`run/spec/BENCH/ss`
and `run/spec/BENCH/ss_wscale_2.0`), each file holding only what the table reads. No script, simulation or sign-off run
made them: their figures are chosen values, picked so that each answer below is known in advance.

Known answers (ss, then ss with wires 2x):

- lane (`lane_summary.json`): eye_mv 200, 150 (delta -50, -25 %); alpha_margin_mv 60, 45; eye scan at -10, -5,
  0, +5, +10 ps: -20, 100, 200, 150, 50 mV (open from -9.17 to +10 ps, the high end at the scan's end) and 20,
  100, 150, 0, -50 mV (open from -10 to +5 ps).
- codes (`lane_model.txt`, the same in `lane_summary.json`): cs 9, 5; alpha 62, 38; pii 55, 3 (+12 modulo 64).
- block runs (`blockruns/`): pi_delay_p at the trained pii 40, 50 ps (every other code k holds 10 + k ps, so code 55,
  ss's pii, gives 40 and 65 ps); latch_tsample 5, 7 ps;
  `pi_nominal_code<pii>.txt`: ck0 20-80 % rise 20, 30 ps and fall 30, 40 ps; pio_p rise 20, 30 ps and fall 40,
  60 ps (linear ramps of 1/0.6 of those, after the two settling cycles of 250 ps);
  `latch_nominal_r0.txt` with its deck `latch_nominal_r0.sp`: latch 0 (on ck0) steps from -10 to +10 mV at
  700 ps and q0 rises 30, 40 ps after ck0's rising crossing at 760 ps; latch 2 (on ck180) steps from +10 to
  -10 mV and q2 falls 35, 50 ps after ck180's crossing at 885 ps; latch 4 takes a +8 mV probe (-2 to +18 mV, not
  a 10 mV input) and latches 1 and 3 hold a constant input, so none of them gives a decision time.
- dfe_timing (`dfe_timing_details.txt`): the latest d/e settle 48 (d phase 0), 63 ps (d phase 1); the latest r
  30 (phase 1), 44 ps (phase 2); sel-to-d (d_k less r_(k-1)) 21, 24 ps (phase 0 both); the smallest setup of
  phases 0 and 2 129 (e phase 2), 137 ps (e phase 0); of phases 1 and 3 69 (d phase 3), 77 ps (d phase 3); the
  smallest hold 107 (d phase 0), 98 ps (d phase 1); wrong bits of d 0, 1 and of e 0, 2.
- ctle_ac (`run.log`, `run.sp`): boost_lowest_db -0.61, -1.57; boost_highest_db 14.49, 13.42; no bandwidth
  figure; `.param wscale` 1 and 2.
