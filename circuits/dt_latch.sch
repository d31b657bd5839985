v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dt_latch: double-tail latch with a dual-difference threshold (each tail one data and one reference device), a tail-capacitor first stage
and an SR output stage that holds its decision a cycle
Topology (the double-tail latch of A Double-Tail Latch-Type Voltage Sense Amplifier with 18ps Setup+Hold Time, as High-Speed Baud-Rate
Clock and Data Recovery uses it in section 4.1, Analog Design; the first stage's tail capacitors after the dynamic amplifier of the
comparator of A 10-bit Charge-Redistribution ADC Consuming 1.9 uW at 1 MS/s; neither paper is among the project's reference documents, so
no section of theirs is given):
- First stage, clocked by clk: four NMOS devices of one size on two clocked tails, each tail one data device and one reference device. xa
  is pulled down by inp (NA1) and rgn (NA2), xb by inn (NB1) and rgp (NB2); NA1 and NB2 share the tail ta (NT1 into CTA), NB1 and NA2 the
  tail tr (NT2 into CTB). The ta pair steers by inp - rgp and the tr pair by rgn - inn, so xa falls first when their sum (inp - inn) -
  (rgp - rgn) is positive, i.e. (inp - inn) > (refp - refn). The reference gates (rgn, rgp) sit behind RRN/RRP with CRN/CRP to vss, a
  source like the one the data gates see (the CTLE's output resistance and the slicer input's load). NPA/NPB precharge xa/xb to vdd while
  clk is low. Each tail runs into its capacitor (CTA from tca, CTB from tcr), which NRA/NRB empty while clkb is high. When clk rises the
  pairs discharge xa/xb into those capacitors; xa/xb fall from vdd to about the tails' level. No static current.
- Why each tail holds one data and one reference device (the threshold): at the threshold each tail's two gates stand about equal (inp at
  rgp, inn at rgn, apart by the common-mode difference of the CTLE's output and the DAC's), so both pairs work at their balance point at
  every code: the gain near the threshold stays near that at code 0, and no pair steers its whole tail before its input reaches the
  threshold. History study, 2026-12-22, schematic netlists (a script outside the project, not kept: a plain latch with the offset bench's
  source, pin loads and clocks, refp and refn at rdac7's outputs from blockruns.py's dac deck, the input held or stepped to a test level
  after a cycle at another level, and xa - xb read when the larger of outp and outn reaches 0.1 vdd, the second stage's firing): at tt and
  code 120 (240 mV) xa - xb moved 2.3 mV a mV of input near the flip (3.3 at code 0), and a previous cycle at any of -36 to +500 mV left
  the flip between the same two of the study's 1 mV steps (236 to 237 mV); at ff and code -116 with the outputs swapped, -504 to +32 mV
  left it within one step (-244 to -242 mV); at ss and code 120 xa - xb moved 1.8 mV a mV and -48 to +488 mV left the flip within one step
  (223 to 225 mV). The latch before (the data pair NA1/NB1 on ta, the reference pair NA2/NB2 on tr) steered each pair's whole tail by 100
  to 130 mV of difference and flipped where the two steered tails balanced: xa - xb moved 0.46 mV a mV at code 96 and 0.17 at code 120,
  and the decision rested on the data tail's level before clk rose, which its own pair charged in reset from the previous cycle's input:
  at code 96 and 176 mV in, ta stood 12.4 mV under tr after a cycle at 78 mV and 20.5 mV over it after one at 274 mV, and the flip (184 mV
  with the input held) came at 167 mV and beyond 194 mV (160 mV after -92 mV). NRA/NRB at 32 fins (the capacitors' residual 1.7 mV against
  13.3 mV) and NPA/NPB at 32 gave the same flips within the step: neither the reset nor the precharge kept it. Not taken (the block runs'
  threshold search below, at tt unless named): all four devices on one tail, flips within 0.35 mV of the table's interpolation but gain
  0.90 to 0.95 (0.87 to 0.92 at ss), the common-mode difference straight in the threshold; ta and tr precharged to vdd in reset by 8-fin
  PMOS, gain 0.93 to 0.96 and at ss a mixed zone over 2 mV at code -116; an 8-fin switch from ta to tr in reset, -116 off by 2.3 mV; 1 to
  4-fin sinks from ta and tr in reset, a mixed zone over 2 mV at code 120.
- The threshold's gain follows the common-mode difference: near the threshold the two pairs' gates stand apart by about refp - refn, so
  the higher pair's devices carry the larger gm and the difference's shares on the two pairs no longer cancel. With the CTLE's output 7.5
  / 11.4 / -0.8 mV above the DAC's at tt / ss / ff the gain is 0.987 / 0.983 / 1.000 at every code.
- What it costs: the data devices' sources now sit on different tails, which part by about the code during the evaluation, so the clock
  kicks inp and inn apart. On the slicer input (the offset bench's source and loads, a plain latch at tt, the history study's script) the
  difference 62.5 ps after clk, when the next phase samples, with the input at the threshold: -1.7 / -3.1 / -5.5 / -6.0 mV at codes 25 /
  50 / 100 / 120 (the latch before -1.1 / -1.8 / -2.9 / -3.2), with the input at zero -0.1 / -0.5 / -1.9 / -2.5 mV (+0.2 / +0.1 / 0.0 /
  0.0); the largest over the cycle 3.4 / 6.0 / 9.2 / 10.1 mV (2.2 / 3.8 / 7.4 / 8.9) at the threshold, 5.1 / 8.9 / 13.0 / 13.5 mV (4.8 /
  7.8 / 9.7 / 9.7) at zero. The h and l latches of a phase sit at +alpha and -alpha, where at a zero input their kicks are mirror images
  (by the circuit's symmetry; not simulated side by side). The lane bench on this latch (`signoff sim signoff/stabaud.toml lane --corner
  tt --at wscale=1`, 2026-12-22, schematic netlists, which ran 16 and 20 Gb/s at tt): 0 errors in 277 / 264 bits, eye 204.3 / 233.9 mV
  (the model 197.8 / 229.6 mV), alpha margin 53.4 / 78.9 mV, the e bus's agreement with point samples 97.8 / 92.4 %, 0 / 1 adaptive
  mismatches in 65 / 64, at the codes the logic trained (Cs 3 / 4, alpha 50 / 46, dLev 72 / 62).
- Second stage, clocked by clkb (low while clk is high): PMOS tail NPT into a cross-coupled pair (NPL/NPR, NNL/NNR) whose outputs
  outp/outn are held at vss during reset by NIL/NIR (gates on xa/xb). The side whose x node has fallen further is released more: outp
  rises when xa falls first.
- Output (SR) stage: inverters NIVP1/NIVN1 (opb = not outp) and NIVP2/NIVN2 (onb = not outn); push-pull drivers set the internal node qi
  high (NDQP, gate opb) or low (NDQN, gate outn) and qb the mirror (NDBP gate onb, NDBN gate outp). In reset outp = outn = 0 and all four
  drivers are off; the 1-fin cross-coupled inverters NKQP/NKQN (qb to qi) and NKBP/NKBN (qi to qb) hold qi/qb until the next decision. The
  port q is qb inverted by NOBP/NOBN, so q = qi; qb is the held internal node.
- NCP/NCN: MOS capacitors, gate on outp (outn), source and drain on qi (qb): while qi is still low the rising outp kicks qi upward. q = 1
  where (inp - inn) > (refp - refn) at the rising edge of clk. 33 devices, four capacitors and four resistors.
Figures: `signoff sim signoff/stabaud.toml latch_offset --corner tt,ss,ff`, 2026-12-22, schematic netlists (30 fixed seeds, each latch its
own clock pair with 15 ps 20-80 % edges, the CTLE as committed, its output resistance as the bench measured it: 198.0 / 226.5 / 168.4
ohm). The threshold: python/stabaud/blockruns.py's threshold_flips (the block runs' staircase search, latch_offset.py's reference latches,
refp and refn at rdac7's outputs from its operating point with eight latch loads) at codes 0, 16, ..., 112, 120 and the held-out codes +-8, -24, +40, -56,
+72, -88, +104, -116, the negative ones with the outputs swapped, from the study script above, 2026-12-22, schematic netlists. Trials of
other sizes: the offset bench on the netlist with the sizes changed, on the latch before (2026-12-22, schematic netlists); at zero
reference difference all four gates stand at about the common mode in both, and the offset bench gave the same figures on both within 0.01
mV, 0.01 ps and 0.01 fF. Per-device sensitivities: +20 mV of delvtrand on one device at a time, a search at zero difference (a study
script outside the project, not kept).
Sizes (fins) and reasons:
- NA1/NB1 288, the data devices: the input offset. A device's threshold offset is sigvt_fin / sqrt(nfin), 1.53 mV at 288 fins (26 mV a
  fin), and the offset moves -/+1.00 mV a mV of it. The cost lands on the CTLE: a latch input is 6.13 / 5.75 / 6.49 fF at 8 GHz in reset
  at tt / ss / ff, nine of them on the slicer input.
- NA2/NB2 288, the reference devices: the data devices' size (each tail's pair balanced at the threshold). -/+1.02 mV of offset a mV at
  ss, 1.57 mV of 1-sigma a device (the latch before). The 576-fin reference pair of attempt 4 gave 1.30 mV a device (its -/+1.21 mV a mV
  at ss over 1.08 mV); the 1-sigma at ss rose from 3.79 mV to 4.19 mV with a 288-fin one and the second stage as it was (NIL/NIR 96,
  CTA/CTB 128 fF), and the second stage and tail capacitors below take it back under the row.
- RRN/RRP 198 ohm x rscale, CRN/CRP 80 fF x cscale: the reference gates' source, against the data gates' CTLE output resistance (a
  resistor with rscale too: 198.0 / 226.5 / 168.4 ohm) and their 71 fF of pin load at tt. The threshold's gain at tt with CRN/CRP 66 / 80
  / 100 fF: 0.982 / 0.987 / 0.992, flat over the codes and every held-out code within 0.1 mV of the table's interpolation in all three; 80
  fF keeps ff at 1.000. The DAC sees 86 / 97 fF a reference pin at 10 MHz with clk low / high, 0.7 to 0.8 pF on each alpha DAC output from
  its eight latches beside its 10 pF (the latch before).
- NT1/NT2 96, CTA/CTB 108 fF, NRA/NRB 16: alike on both tails. The tails set how fast xa/xb fall and the capacitors where they stop;
  NRA/NRB empty the capacitors within the reset phase (13 mV of 215 mV left at tt, alike on both; on the latch before 32 fins left 1.7 mV
  and moved no flip). With NIL/NIR 144, NPA/NPB 32 and CRN/CRP 66 fF at tt (the latch before): CTA/CTB 128 fF 1-sigma 3.64 mV, clock to q
  33.1 / 34.8 ps, clk pin 10.44 fF; 112 fF 3.61, 33.6 / 35.3, 10.19; 100 fF 3.56, 34.3 / 35.9, 9.96; 88 fF 3.56, 35.4 / 37.0, 9.69; 76 fF
  3.49, 37.5 / 39.0, 9.37 (smaller capacitors: a lower 1-sigma and clk pin, a slower decision). NRA/NRB at 20 or 24 fins (NIL/NIR 144)
  gave 3.95 / 3.97 mV of 1-sigma at ss and clkb 0.34 fF more at ss (20 fins) and 0.81 fF more at tt (24). RTA/RTB 1 Mohm give tca/tcr a
  path to vss at DC, where clkb is low and the capacitors would float (the DFE timing bench's operating point did not solve without them);
  they leak 0.2 uA, nothing within a cycle.
- NPA/NPB 22: precharge xa/xb (two 288-fin drains each) within the reset phase (within 4 mV of vdd before clk rises at tt); 32 fins with
  the 576-fin reference pair's drains before. At CTA/CTB 100 fF 24 fins took the clk pin from 9.96 to 9.08 fF; 22 fins at 108 fF gave 9.00
  fF (NIL/NIR 144, CRN/CRP 66 fF).
- NIL/NIR 160, NPL/NPR 48, NPT 96, NNL/NNR 12: the second stage, whose own mismatch, seen at xa/xb against their difference, is the rest
  of the 1-sigma: at ss the offset moves +/-0.48 mV a mV on NIL/NIR (144 fins) and -/+0.39 on NPL/NPR, every other device of the stage
  under 0.02. NIL/NIR against the ss 1-sigma and clock to q (CTA/CTB 108 fF, NPA/NPB 22, the latch before): 144 fins 3.90 mV and 46.9 /
  49.0 ps, 160 3.83 and 48.4 / 50.4, 176 3.81 and 49.9 / 51.9, 192 3.82 and 51.5 / 53.4; 160 keeps the clock to q at tt and ss under the
  latch's of attempt 4 (34.6 / 36.3 and 48.9 / 51.1 ps). Not taken (CTA/CTB 128 fF, NPA/NPB 32): NPL/NPR 72 (4.29 mV at ss, NIL/NIR 96)
  and 40 (3.94 mV, NIL/NIR 144, against 3.87 at 48). NNL/NNR turn on only after the outputs have parted.
- NIVP 2 / NIVN 5, NDQP/NDBP 10, NDQN/NDBN 8, NOBP 14 / NOBN 12: q drives a dfe_sel input and, through its transmission gate, the
  selector's d net; the q and qb drivers are alike so that outp and outn see equal gate loads.
- NKQ*/NKB* 1: the weakest device, so that the drivers overturn them at once; they hold q through the reset phase.
Figures at tt / ss / ff (the sign-off runs above): offset worst 11.017 / 11.017 / 11.361 mV (seed 17 at every corner) against the latch
offset row's 12 mV; 1-sigma 3.578 / 3.825 / 3.459 mV against the project's 4 mV; the check latches' threshold gain (+-100 mV) 1.002 /
1.007 / 0.998. Clock to q of a plain latch at +10 / -10 mV (mid-supply crossings at its pins): 34.49 / 36.08 ps, 48.38 / 50.41 ps, 28.84 /
30.00 ps. Clock pins (benches/pi_lin.py's pin deck, run by the offset bench): clk 8.95 / 8.16 / 9.78 fF, clkb 7.00 / 6.25 / 8.22 fF. 61.7
/ 55.1 / 82.9 fJ a decision from the latch's own supply with the input toggling every cycle, its clock pins and inputs not counted. The
latch before (its sheet's figures, the same bench): 11.02 / 11.02 / 11.36 mV, 3.575 / 3.834 / 3.464 mV, the clock to q, pins and energy
within 0.01 of these. The DFE timing bench (`signoff sim signoff/stabaud.toml dfe_timing --corner tt` and `--corner ss --at wscale=2`,
2026-12-22, schematic netlists): 0 wrong bits of d and of e in 292 at tt, at tt with the wires doubled and at ss with the wires doubled; d
and e settle at most 37.6 / 62.3 ps after their clock, r 20.2 / 40.2 ps after its own, the smallest setup margin 65.3 / 68.1 ps and hold
margin 110.2 / 103.2 ps (tt / ss with the wires doubled).
The threshold (threshold_flips, the runs above), flip over refp - refn at codes 8 to 120: tt 0.985 to 0.988, ss 0.979 to 0.985, ff 0.999
to 1.000; the table at codes 0, 16, ..., 112, 120 at tt 0.00, 31.60, 63.21, 94.82, 126.28, 157.98, 189.53, 221.06, 236.83 mV. The
held-out codes against the table's linear interpolation (front_end_fit.latch_threshold's rule, the flip at code 0 taken off): at most 0.15
mV at tt, 0.44 mV at ss (the negative codes 0.37 to 0.44 mV under it, the code-0 flip's 0.25 mV in the table), 0.12 mV at ff; at 20 Gb/s
at tt 0.27 mV (ss 0.91 mV, ff 0.14 mV); every search's decisions monotonic in the input (no mixed zone). Code 127 at tt / ss / ff: 250.59
/ 237.09 / 266.73 mV (gain 0.987 / 0.983 / 1.000), monotonic. The latch before, the same search at tt: 175.90 / 214.86 / 230.16 mV at
codes 96 / 112 / 120 (184 mV at 96 with the input held, the history study), -88 / +104 / -116 off the interpolation by 4.7 / 4.0 / 18.3
mV; at ff +72 by 4.5 mV and -116 by 46.7 mV; at 20 Gb/s at tt the search stopped at code 112 on decisions mixed over 2.69 mV.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss.} -1400 -2700 0 0 0.3 0.3 {}
N 0 2470 0 2450 {lab=refn}
N 0 2530 0 2550 {lab=rgn}
N 200 2470 200 2450 {lab=refp}
N 200 2530 200 2550 {lab=rgp}
N 400 2470 400 2450 {lab=rgn}
N 400 2530 400 2550 {lab=vss}
N 600 2470 600 2450 {lab=rgp}
N 600 2530 600 2550 {lab=vss}
N 800 2470 800 2450 {lab=rgn}
N 800 2530 800 2550 {lab=vss}
N 1000 2470 1000 2450 {lab=rgp}
N 1000 2530 1000 2550 {lab=vss}
C {ipin.sym} -900 -1200 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -1160 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -1120 0 0 {name=p3 lab=refp}
C {ipin.sym} -900 -1080 0 0 {name=p4 lab=refn}
C {ipin.sym} -900 -1040 0 0 {name=p5 lab=clk}
C {ipin.sym} -900 -1000 0 0 {name=p6 lab=clkb}
C {opin.sym} -900 -960 0 0 {name=p7 lab=q}
C {opin.sym} -900 -920 0 0 {name=p8 lab=qb}
C {iopin.sym} -900 -880 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -840 0 0 {name=p10 lab=vss}
N -20 0 -50 0 {lab=clk}
N 20 30 20 50 {lab=vdd}
N 20 0 50 0 {lab=vdd}
N 180 0 150 0 {lab=clk}
N 220 30 220 50 {lab=vdd}
N 220 0 250 0 {lab=vdd}
N 580 0 550 0 {lab=clkb}
N 620 30 620 50 {lab=vdd}
N 620 0 650 0 {lab=vdd}
N 1180 0 1160 0 {lab=outp}
N 1220 30 1220 50 {lab=vdd}
N 1220 0 1250 0 {lab=vdd}
N 1380 0 1360 0 {lab=outn}
N 1420 30 1420 50 {lab=vdd}
N 1420 0 1450 0 {lab=vdd}
N 1580 0 1560 0 {lab=opb}
N 1620 30 1620 50 {lab=vdd}
N 1620 0 1650 0 {lab=vdd}
N 1820 -30 1820 -50 {lab=qb}
N 1780 0 1760 0 {lab=onb}
N 1820 30 1820 50 {lab=vdd}
N 1820 0 1850 0 {lab=vdd}
N 1980 0 1950 0 {lab=qb}
N 2020 30 2020 50 {lab=vdd}
N 2020 0 2050 0 {lab=vdd}
N 2220 -30 2220 -50 {lab=qb}
N 2180 0 2160 0 {lab=qi}
N 2220 30 2220 50 {lab=vdd}
N 2220 0 2250 0 {lab=vdd}
N 2420 -30 2420 -50 {lab=q}
N 2380 0 2350 0 {lab=qb}
N 2420 30 2420 50 {lab=vdd}
N 2420 0 2450 0 {lab=vdd}
N -20 500 -50 500 {lab=inp}
N 20 530 20 540 {lab=ta}
N 20 540 30 540 {lab=ta}
N 20 500 50 500 {lab=vss}
N 180 500 150 500 {lab=inn}
N 220 530 220 540 {lab=tr}
N 220 540 230 540 {lab=tr}
N 220 500 250 500 {lab=vss}
N 380 500 350 500 {lab=rgn}
N 420 530 420 540 {lab=tr}
N 420 540 430 540 {lab=tr}
N 420 500 450 500 {lab=vss}
N 580 500 550 500 {lab=rgp}
N 620 530 620 540 {lab=ta}
N 620 540 630 540 {lab=ta}
N 620 500 650 500 {lab=vss}
N 780 500 760 500 {lab=outn}
N 820 530 820 540 {lab=tp}
N 820 540 830 540 {lab=tp}
N 820 500 850 500 {lab=vdd}
N 980 500 960 500 {lab=outp}
N 1020 530 1020 540 {lab=tp}
N 1020 540 1030 540 {lab=tp}
N 1020 500 1050 500 {lab=vdd}
N 1180 500 1160 500 {lab=outp}
N 1220 530 1220 550 {lab=vss}
N 1220 500 1250 500 {lab=vss}
N 1380 500 1360 500 {lab=outn}
N 1420 530 1420 550 {lab=vss}
N 1420 500 1450 500 {lab=vss}
N 1580 500 1560 500 {lab=outn}
N 1620 530 1620 550 {lab=vss}
N 1620 500 1650 500 {lab=vss}
N 1820 470 1820 450 {lab=qb}
N 1780 500 1760 500 {lab=outp}
N 1820 530 1820 550 {lab=vss}
N 1820 500 1850 500 {lab=vss}
N 1980 500 1950 500 {lab=qb}
N 2020 530 2020 550 {lab=vss}
N 2020 500 2050 500 {lab=vss}
N 2220 470 2220 450 {lab=qb}
N 2180 500 2160 500 {lab=qi}
N 2220 530 2220 550 {lab=vss}
N 2220 500 2250 500 {lab=vss}
N 2420 470 2420 450 {lab=q}
N 2380 500 2350 500 {lab=qb}
N 2420 530 2420 550 {lab=vss}
N 2420 500 2450 500 {lab=vss}
N -20 1000 -50 1000 {lab=clk}
N 20 1030 20 1040 {lab=tca}
N 20 1040 30 1040 {lab=tca}
N 20 1000 50 1000 {lab=vss}
N 380 1000 350 1000 {lab=clk}
N 420 1030 420 1040 {lab=tcr}
N 420 1040 430 1040 {lab=tcr}
N 420 1000 450 1000 {lab=vss}
N 580 1000 560 1000 {lab=xa}
N 620 1030 620 1050 {lab=vss}
N 620 1000 650 1000 {lab=vss}
N 780 1000 760 1000 {lab=outn}
N 820 1030 820 1050 {lab=vss}
N 820 1000 850 1000 {lab=vss}
N 980 1000 960 1000 {lab=outp}
N 1020 1030 1020 1050 {lab=vss}
N 1020 1000 1050 1000 {lab=vss}
N 1180 1000 1160 1000 {lab=xb}
N 1220 1030 1220 1050 {lab=vss}
N 1220 1000 1250 1000 {lab=vss}
N 1580 1000 1560 1000 {lab=outp}
N 1620 1030 1620 1040 {lab=qi}
N 1620 1040 1630 1040 {lab=qi}
N 1620 1000 1650 1000 {lab=vss}
N 1820 970 1820 950 {lab=qb}
N 1780 1000 1760 1000 {lab=outn}
N 1820 1030 1820 1050 {lab=qb}
N 1820 1000 1850 1000 {lab=vss}
N -20 1500 -50 1500 {lab=clkb}
N 20 1530 20 1550 {lab=vss}
N 20 1500 50 1500 {lab=vss}
N 200 1530 200 1550 {lab=vss}
N 380 1500 350 1500 {lab=clkb}
N 420 1530 420 1550 {lab=vss}
N 420 1500 450 1500 {lab=vss}
N 600 1530 600 1550 {lab=vss}
N 1800 2030 1800 2050 {lab=vss}
N 2000 2030 2000 2050 {lab=vss}
N 800 1530 800 1550 {lab=vss}
N 1000 1530 1000 1550 {lab=vss}
N 1200 1530 1200 1550 {lab=vss}
N 1400 1530 1400 1550 {lab=vss}
N 1600 1530 1600 1550 {lab=vss}
N 1800 1530 1800 1550 {lab=vss}
N 2000 1530 2000 1550 {lab=vss}
N 2200 1530 2200 1550 {lab=vss}
N 2400 1530 2400 1550 {lab=vss}
N 2600 1530 2600 1550 {lab=vss}
N 2800 1530 2800 1550 {lab=vss}
N 3000 1530 3000 1550 {lab=vss}
N 0 1970 0 1950 {lab=inp}
N 0 2030 0 2050 {lab=vss}
N 200 1970 200 1950 {lab=inn}
N 200 2030 200 2050 {lab=vss}
N 400 1970 400 1950 {lab=refp}
N 400 2030 400 2050 {lab=vss}
N 600 1970 600 1950 {lab=refn}
N 600 2030 600 2050 {lab=vss}
N 800 1970 800 1950 {lab=clk}
N 800 2030 800 2050 {lab=vss}
N 1000 1970 1000 1950 {lab=clkb}
N 1000 2030 1000 2050 {lab=vss}
N 1200 1970 1200 1950 {lab=q}
N 1200 2030 1200 2050 {lab=vss}
N 1400 1970 1400 1950 {lab=qb}
N 1400 2030 1400 2050 {lab=vss}
N 20 -30 20 -162 {lab=xa}
N 20 470 20 350 {lab=xa}
N 420 470 420 350 {lab=xa}
N 560 1000 560 838 {lab=xa}
N 800 1470 800 1290 {lab=xa}
N -280 -162 20 -162 {lab=xa}
N -280 350 20 350 {lab=xa}
N 20 350 420 350 {lab=xa}
N -280 838 560 838 {lab=xa}
N -280 1290 800 1290 {lab=xa}
N -280 -162 -280 350 {lab=xa}
N -280 350 -280 838 {lab=xa}
N -280 838 -280 1290 {lab=xa}
N 220 -30 220 -174 {lab=xb}
N 220 470 220 338 {lab=xb}
N 620 470 620 338 {lab=xb}
N 1160 1000 1160 826 {lab=xb}
N 1000 1470 1000 1278 {lab=xb}
N -300 -174 220 -174 {lab=xb}
N -300 338 220 338 {lab=xb}
N 220 338 620 338 {lab=xb}
N -300 826 1160 826 {lab=xb}
N -300 1278 1000 1278 {lab=xb}
N -300 -174 -300 338 {lab=xb}
N -300 338 -300 826 {lab=xb}
N -300 826 -300 1278 {lab=xb}
N 620 -30 620 -150 {lab=tp}
N 830 540 830 862 {lab=tp}
N 1030 540 1030 862 {lab=tp}
N 2000 1470 2000 1314 {lab=tp}
N -240 -150 620 -150 {lab=tp}
N -240 862 830 862 {lab=tp}
N 830 862 1030 862 {lab=tp}
N -240 1314 2000 1314 {lab=tp}
N -240 -150 -240 862 {lab=tp}
N -240 862 -240 1314 {lab=tp}
N 1220 -30 1220 -102 {lab=opb}
N 1560 0 1560 -102 {lab=opb}
N 1220 470 1220 398 {lab=opb}
N 2600 1470 2600 1398 {lab=opb}
N -100 -102 1220 -102 {lab=opb}
N 1220 -102 1560 -102 {lab=opb}
N -100 398 1220 398 {lab=opb}
N -100 1398 2600 1398 {lab=opb}
N -100 -102 -100 398 {lab=opb}
N -100 398 -100 1398 {lab=opb}
N 1160 0 1160 -126 {lab=outp}
N 820 470 820 374 {lab=outp}
N 960 500 960 374 {lab=outp}
N 1160 500 1160 374 {lab=outp}
N 1760 500 1760 374 {lab=outp}
N 620 970 620 898 {lab=outp}
N 820 970 820 898 {lab=outp}
N 960 1000 960 898 {lab=outp}
N 1560 1000 1560 898 {lab=outp}
N 2200 1470 2200 1374 {lab=outp}
N -140 -126 1160 -126 {lab=outp}
N -140 374 820 374 {lab=outp}
N 820 374 960 374 {lab=outp}
N 960 374 1160 374 {lab=outp}
N 1160 374 1760 374 {lab=outp}
N -140 898 620 898 {lab=outp}
N 620 898 820 898 {lab=outp}
N 820 898 960 898 {lab=outp}
N 960 898 1560 898 {lab=outp}
N -140 1374 2200 1374 {lab=outp}
N -140 -126 -140 374 {lab=outp}
N -140 374 -140 898 {lab=outp}
N -140 898 -140 1374 {lab=outp}
N 1420 -30 1420 -90 {lab=onb}
N 1760 0 1760 -90 {lab=onb}
N 1420 470 1420 410 {lab=onb}
N 2800 1470 2800 1410 {lab=onb}
N -80 -90 1420 -90 {lab=onb}
N 1420 -90 1760 -90 {lab=onb}
N -80 410 1420 410 {lab=onb}
N -80 1410 2800 1410 {lab=onb}
N -80 -90 -80 410 {lab=onb}
N -80 410 -80 1410 {lab=onb}
N 1360 0 1360 -114 {lab=outn}
N 760 500 760 386 {lab=outn}
N 1020 470 1020 386 {lab=outn}
N 1360 500 1360 386 {lab=outn}
N 1560 500 1560 386 {lab=outn}
N 760 1000 760 910 {lab=outn}
N 1020 970 1020 910 {lab=outn}
N 1220 970 1220 910 {lab=outn}
N 1760 1000 1760 910 {lab=outn}
N 2400 1470 2400 1386 {lab=outn}
N -120 -114 1360 -114 {lab=outn}
N -120 386 760 386 {lab=outn}
N 760 386 1020 386 {lab=outn}
N 1020 386 1360 386 {lab=outn}
N 1360 386 1560 386 {lab=outn}
N -120 910 760 910 {lab=outn}
N 760 910 1020 910 {lab=outn}
N 1020 910 1220 910 {lab=outn}
N 1220 910 1760 910 {lab=outn}
N -120 1386 2400 1386 {lab=outn}
N -120 -114 -120 386 {lab=outn}
N -120 386 -120 910 {lab=outn}
N -120 910 -120 1386 {lab=outn}
N 1620 -30 1620 -138 {lab=qi}
N 2020 -30 2020 -138 {lab=qi}
N 2160 0 2160 -138 {lab=qi}
N 1620 470 1620 362 {lab=qi}
N 2020 470 2020 362 {lab=qi}
N 2160 500 2160 362 {lab=qi}
N 1620 970 1620 886 {lab=qi}
N 1630 1040 1630 1362 {lab=qi}
N 3000 1470 3000 1362 {lab=qi}
N -160 -138 1620 -138 {lab=qi}
N 1620 -138 2020 -138 {lab=qi}
N 2020 -138 2160 -138 {lab=qi}
N -160 362 1620 362 {lab=qi}
N 1620 362 2020 362 {lab=qi}
N 2020 362 2160 362 {lab=qi}
N -160 886 1620 886 {lab=qi}
N -160 1362 1630 1362 {lab=qi}
N 1630 1362 3000 1362 {lab=qi}
N -160 -138 -160 362 {lab=qi}
N -160 362 -160 886 {lab=qi}
N -160 886 -160 1362 {lab=qi}
N 30 540 30 874 {lab=ta}
N 230 540 230 850 {lab=tr}
N 20 970 20 874 {lab=ta}
N 1200 1470 1200 1350 {lab=ta}
N -180 874 20 874 {lab=ta}
N 20 874 30 874 {lab=ta}
N 30 874 630 874 {lab=ta}
N -180 1350 1200 1350 {lab=ta}
N -180 874 -180 1350 {lab=ta}
N 430 540 430 850 {lab=tr}
N 630 540 630 874 {lab=ta}
N 420 970 420 850 {lab=tr}
N 1400 1470 1400 1302 {lab=tr}
N -260 850 230 850 {lab=tr}
N 230 850 420 850 {lab=tr}
N 420 850 430 850 {lab=tr}
N -260 1302 1400 1302 {lab=tr}
N -260 850 -260 1302 {lab=tr}
N 30 1040 30 1338 {lab=tca}
N 20 1470 20 1338 {lab=tca}
N 200 1470 200 1338 {lab=tca}
N 1800 1970 1800 1910 {lab=tca}
N 1600 1470 1600 1338 {lab=tca}
N -200 1338 20 1338 {lab=tca}
N 20 1338 30 1338 {lab=tca}
N 30 1338 200 1338 {lab=tca}
N 200 1338 1600 1338 {lab=tca}
N -200 1910 1800 1910 {lab=tca}
N -200 1338 -200 1910 {lab=tca}
N 430 1040 430 1326 {lab=tcr}
N 420 1470 420 1326 {lab=tcr}
N 600 1470 600 1326 {lab=tcr}
N 2000 1970 2000 1898 {lab=tcr}
N 1800 1470 1800 1326 {lab=tcr}
N -220 1326 420 1326 {lab=tcr}
N 420 1326 430 1326 {lab=tcr}
N 430 1326 600 1326 {lab=tcr}
N 600 1326 1800 1326 {lab=tcr}
N -220 1898 2000 1898 {lab=tcr}
N -220 1326 -220 1898 {lab=tcr}
C {asap7_pfet.sym} 0 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=22}
C {asap7_pfet.sym} 200 0 0 0 {name=NPB model=pmos_lvt l=20n nfin=22}
C {asap7_pfet.sym} 600 0 0 0 {name=NPT model=pmos_lvt l=20n nfin=96}
C {asap7_pfet.sym} 1200 0 0 0 {name=NIVP1 model=pmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 1400 0 0 0 {name=NIVP2 model=pmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 1600 0 0 0 {name=NDQP model=pmos_lvt l=20n nfin=10}
C {asap7_pfet.sym} 1800 0 0 0 {name=NDBP model=pmos_lvt l=20n nfin=10}
C {asap7_pfet.sym} 2000 0 0 0 {name=NKQP model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 2200 0 0 0 {name=NKBP model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 2400 0 0 0 {name=NOBP model=pmos_lvt l=20n nfin=14}
C {asap7_nfet.sym} 0 500 0 0 {name=NA1 model=nmos_lvt l=20n nfin=288}
C {asap7_nfet.sym} 200 500 0 0 {name=NB1 model=nmos_lvt l=20n nfin=288}
C {asap7_nfet.sym} 400 500 0 0 {name=NA2 model=nmos_lvt l=20n nfin=288}
C {asap7_nfet.sym} 600 500 0 0 {name=NB2 model=nmos_lvt l=20n nfin=288}
C {asap7_pfet.sym} 800 500 0 0 {name=NPL model=pmos_lvt l=20n nfin=48}
C {asap7_pfet.sym} 1000 500 0 0 {name=NPR model=pmos_lvt l=20n nfin=48}
C {asap7_nfet.sym} 1200 500 0 0 {name=NIVN1 model=nmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 1400 500 0 0 {name=NIVN2 model=nmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 1600 500 0 0 {name=NDQN model=nmos_lvt l=20n nfin=8}
C {asap7_nfet.sym} 1800 500 0 0 {name=NDBN model=nmos_lvt l=20n nfin=8}
C {asap7_nfet.sym} 2000 500 0 0 {name=NKQN model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2200 500 0 0 {name=NKBN model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2400 500 0 0 {name=NOBN model=nmos_lvt l=20n nfin=12}
C {asap7_nfet.sym} 0 1000 0 0 {name=NT1 model=nmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 400 1000 0 0 {name=NT2 model=nmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 600 1000 0 0 {name=NIL model=nmos_lvt l=20n nfin=160}
C {asap7_nfet.sym} 800 1000 0 0 {name=NNL model=nmos_lvt l=20n nfin=12}
C {asap7_nfet.sym} 1000 1000 0 0 {name=NNR model=nmos_lvt l=20n nfin=12}
C {asap7_nfet.sym} 1200 1000 0 0 {name=NIR model=nmos_lvt l=20n nfin=160}
C {asap7_nfet.sym} 1600 1000 0 0 {name=NCP model=nmos_lvt l=20n nfin=3}
C {asap7_nfet.sym} 1800 1000 0 0 {name=NCN model=nmos_lvt l=20n nfin=3}
C {asap7_nfet.sym} 0 1500 0 0 {name=NRA model=nmos_lvt l=20n nfin=16}
C {capa.sym} 200 1500 0 0 {name=CTA m=1 value="'108f*cscale'"}
C {asap7_nfet.sym} 400 1500 0 0 {name=NRB model=nmos_lvt l=20n nfin=16}
C {capa.sym} 600 1500 0 0 {name=CTB m=1 value="'108f*cscale'"}
C {res.sym} 1800 2000 0 0 {name=RTA m=1 value="'1meg*rscale'"}
C {res.sym} 2000 2000 0 0 {name=RTB m=1 value="'1meg*rscale'"}
C {capa.sym} 800 1500 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1000 1500 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1200 1500 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1400 1500 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1600 1500 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1800 1500 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2000 1500 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2200 1500 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2400 1500 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2600 1500 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2800 1500 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 3000 1500 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 0 2000 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 200 2000 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 400 2000 0 0 {name=C15 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 600 2000 0 0 {name=C16 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 2000 0 0 {name=C17 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1000 2000 0 0 {name=C18 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1200 2000 0 0 {name=C19 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1400 2000 0 0 {name=C20 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 50 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 0 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 50 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 50 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 50 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 50 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -50 3 0 {name=l16 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 50 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 0 0 0 {name=l19 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 50 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -50 3 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 50 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -50 3 0 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} 2350 0 0 0 {name=l26 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 50 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 500 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 50 500 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 500 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 500 0 0 {name=l33 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 450 500 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 550 500 0 0 {name=l35 sig_type=std_logic lab=rgp}
C {lab_pin.sym} 650 500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 500 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 500 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 550 1 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 550 1 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 500 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 550 1 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 450 3 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 550 1 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 500 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 500 0 0 {name=l48 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 550 1 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 500 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 450 3 0 {name=l51 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 550 1 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 500 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 450 3 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 2350 500 0 0 {name=l55 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 550 1 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 500 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 1000 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 50 1000 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 1000 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 450 1000 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1050 1 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 1000 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1050 1 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 1000 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1050 1 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1000 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1050 1 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 1000 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1000 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 950 3 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 1050 1 0 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1850 1000 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 1500 0 0 {name=l74 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1550 1 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 50 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1550 1 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 1500 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 1550 1 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 1500 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1550 1 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 2050 1 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 2050 1 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1550 1 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1550 1 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1550 1 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1550 1 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1550 1 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1550 1 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1550 1 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1550 1 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1550 1 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1550 1 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1550 1 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 1550 1 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1950 3 0 {name=l96 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 2050 1 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1950 3 0 {name=l98 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 2050 1 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1950 3 0 {name=l100 sig_type=std_logic lab=refp}
C {lab_pin.sym} 400 2050 1 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1950 3 0 {name=l102 sig_type=std_logic lab=refn}
C {lab_pin.sym} 600 2050 1 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1950 3 0 {name=l104 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 2050 1 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1950 3 0 {name=l106 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1000 2050 1 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1950 3 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 2050 1 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1950 3 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 2050 1 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -90 0 0 {name=l112 sig_type=std_logic lab=onb}
C {lab_pin.sym} -100 -102 0 0 {name=l113 sig_type=std_logic lab=opb}
C {lab_pin.sym} -120 -114 0 0 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} -140 -126 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} -160 -138 0 0 {name=l116 sig_type=std_logic lab=qi}
C {lab_pin.sym} -180 874 0 0 {name=l117 sig_type=std_logic lab=ta}
C {lab_pin.sym} -200 1338 0 0 {name=l118 sig_type=std_logic lab=tca}
C {lab_pin.sym} -220 1326 0 0 {name=l119 sig_type=std_logic lab=tcr}
C {lab_pin.sym} -240 -150 0 0 {name=l120 sig_type=std_logic lab=tp}
C {lab_pin.sym} -260 850 0 0 {name=l121 sig_type=std_logic lab=tr}
C {lab_pin.sym} -280 -162 0 0 {name=l122 sig_type=std_logic lab=xa}
C {lab_pin.sym} -300 -174 0 0 {name=l123 sig_type=std_logic lab=xb}
C {res.sym} 0 2500 0 0 {name=RRN m=1 value="'198*rscale'"}
C {lab_pin.sym} 0 2450 3 0 {name=l124 sig_type=std_logic lab=refn}
C {lab_pin.sym} 0 2550 1 0 {name=l125 sig_type=std_logic lab=rgn}
C {res.sym} 200 2500 0 0 {name=RRP m=1 value="'198*rscale'"}
C {lab_pin.sym} 200 2450 3 0 {name=l126 sig_type=std_logic lab=refp}
C {lab_pin.sym} 200 2550 1 0 {name=l127 sig_type=std_logic lab=rgp}
C {capa.sym} 400 2500 0 0 {name=CRN m=1 value="'80f*cscale'"}
C {lab_pin.sym} 400 2450 3 0 {name=l128 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 400 2550 1 0 {name=l129 sig_type=std_logic lab=vss}
C {capa.sym} 600 2500 0 0 {name=CRP m=1 value="'80f*cscale'"}
C {lab_pin.sym} 600 2450 3 0 {name=l130 sig_type=std_logic lab=rgp}
C {lab_pin.sym} 600 2550 1 0 {name=l131 sig_type=std_logic lab=vss}
C {capa.sym} 800 2500 0 0 {name=C21 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 800 2450 3 0 {name=l132 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 800 2550 1 0 {name=l133 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2500 0 0 {name=C22 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1000 2450 3 0 {name=l134 sig_type=std_logic lab=rgp}
C {lab_pin.sym} 1000 2550 1 0 {name=l135 sig_type=std_logic lab=vss}
