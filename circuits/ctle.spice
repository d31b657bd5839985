* ctle: the two-stage continuous-time linear equaliser of Stabaud, hand-written SPICE above the leaf
* schematic ctle_stage (its netlist comes from the build).
*
* Topology (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1): two source-degenerated NMOS
* differential pairs in cascade, both with high-frequency boost and one shared 4-bit Cs code (cs0 the LSB; a
* bit at vdd switches its capacitors in). Each stage: pair NN1/NN2 (nin fins), RS between the sources in
* parallel with the switched bank (2^k x cu from each source to vss per bit through an NMOS switch of
* 2^k x nsw fins, so cu/2 x code between the sources), a current source per side (ntail fins, mirrored from
* a 12-fin diode fed from vdd by 9 kohm) and RL loads to vdd; 13 transistors a stage. Zero at 1/(RS Cs),
* first pole at (1 + gm RS/2)/(RS Cs), output pole at 1/(RL CL).
*
* One cell, two sizes: ctle_stage takes its sizes as subcircuit parameters (nin, ntail, rl, rs, cu, nsw;
* its .param lines give the defaults, the first cut's 96 / 96 fins, 600 / 1200 ohm, 10 fF, 8 fins), and each
* instance below gives its own. Both stages stay the blocks page's ctle_stage, with its ports, and a change
* to the cell's topology reaches both. The stages are the same cell scaled: x1 is the default x 1.5 and x2
* x 3 in fins and current (RL and RS divided by the same factor), Cs unit x 3 and x 6. An instance
* multiplier (m on the X line) is not used: it would multiply the cell's per-net wire loads too. ngspice
* drops a parameter that the cell does not define without a word, so tests/python/test_ctle_params.py
* checks every name on these X lines against the cell's netlist.
*
* Why two stages (the reason given in section 4.1 of the same thesis): the output of the CTLE carries the
* nine latch inputs and their routes, and that load limits how far up one stage's boost reaches; in two
* stages the first one sees only the second one's gates and the route between them.
*
* Why these sizes (figures from `signoff sim signoff/stabaud.toml ctle_ac --corner C` at tt, ss, ff and
* `--corner ss --at wscale=2`, 2026-12-19, schematic netlists; the bench prints the tails' operating point):
* - each stage sized for its own load. The second drives nine dt_latch inputs (data pair of 288 fins:
*   17.27 fF a side at 8 GHz with the clock held high, 6.16 fF in reset at tt; 13.60 / 5.79 fF at ss,
*   21.23 / 6.52 fF at ff, the bench's cin_clk_high_ff and cin_reset_ff) and 10 x cw_route a side; ctle_ac
*   holds five of them with the clock high and four in reset, the slice's heaviest instant: about 111 fF of
*   latch inputs a side at tt. x2 at 3 times the first cut (288-fin pair and tails, RL 200 ohm, RS 400 ohm)
*   keeps gm RL, the load drop and the common mode and puts the output pole near 6 GHz (an estimate from
*   RL and about 130 fF with the route and its own drains; the first cut's 600 ohm would put it near
*   2 GHz). The first drives only x2's 288-fin gates and the 2 x cw_route between them: 1.5 times the
*   first cut (144 fins, RL 400 ohm, RS 800 ohm);
* - the current density is the first cut's, so every node voltage is too: inputs at 0.50 V (rx_term's
*   divider at tt; 5/7 vdd, 0.475 V at ss), the common mode between the stages 508.6 / 488.4 / 524.1 mV and
*   at the output 507.5 / 486.4 / 524.2 mV at tt / ss / ff, inside 0.45 to 0.55 V. The tails' current
*   follows (vdd - Vgs)/RB through the mirror, so the load drop RL I moves with rscale and vdd together;
* - the tails stay in saturation: the least Vds - Vdsat of the four 85.3 / 55.8 / 111.6 mV at tt / ss / ff
*   (first stage at ss: Vds 174.1 mV, Vdsat 118.3 mV, the least of all; the second 186.4 / 118.3 mV);
*   478.5 uA a side in the first stage and 962.6 uA in the second at tt (383.9 / 776.5 at ss, 620.3 /
*   1240 at ff);
* - Cs unit 30 fF in x1 and 60 fF in x2 (twice the scaled first cut's), switches 24 and 48 fins a unit:
*   with the output pole near 6 GHz a lower zero is what lifts 8 GHz over DC: at code 15 the half circuit's
*   RS/2 with 15 cu puts it at 0.88 GHz at tt (0.67 GHz at ss). The scaled first cut's Cs (15 / 30 fF) gave
*   11.77 dB at tt and 10.38 dB at ss with the wires doubled under this load, against the 11 dB row (runs
*   of this bench's deck with the X lines' sizes changed; docs/failures.md, section The CTLE resized for the
*   heavier latches);
* - boost at 8 GHz over DC at code 15: 14.96 / 13.02 / 15.30 dB at tt / ss / ff, 12.60 dB at ss with the
*   wires doubled (at least 11); at code 0: -3.64 / -3.32 / -3.82 dB, -3.68 dB (at most 3). DC gain from
*   the pads -3.52 / -4.31 / -3.08 dB; the largest gain at code 15 lies at 5.14 / 4.08 / 6.57 GHz (3.97 GHz
*   at ss with the wires doubled); bandwidth at code 0 6.79 / 7.27 / 6.57 GHz (6.65 GHz), at code 15
*   11.34 / 9.55 / 14.10 GHz (9.17 GHz);
* - supply current of both stages 2.968 mA at tt (2.077 mW), 2.390 mA at ss (1.589 mW), 3.830 mA at ff
*   (2.815 mW), the bias branches included (ctle_ua, power_mw). More current buys boost slowly: x2 at 4 and
*   x1 at 2 times the first cut, with the scaled first cut's Cs, gave 11.66 dB at ss with the wires doubled
*   for 3.16 mA at ss (a run of this bench's deck with the X lines' sizes changed).
*
* Wire loads: the nets between the stages (midp, midn) reach two blocks and carry 2 x cw_route each; each
* cs net reaches both stages and carries 2 x cw_route. The ports inp, inn, outp, outn are loaded by the
* level above (rx_slice or the bench).

.subckt ctle inp inn outp outn cs0 cs1 cs2 cs3 vdd vss
x1 inp inn midp midn cs0 cs1 cs2 cs3 vdd vss ctle_stage nin=144 ntail=144 rl=400 rs=800 cu=30f nsw=24
x2 midp midn outp outn cs0 cs1 cs2 cs3 vdd vss ctle_stage nin=288 ntail=288 rl=200 rs=400 cu=60f nsw=48
cmidp midp vss {2*cw_route*wscale*cscale}
cmidn midn vss {2*cw_route*wscale*cscale}
ccs0 cs0 vss {2*cw_route*wscale*cscale}
ccs1 cs1 vss {2*cw_route*wscale*cscale}
ccs2 cs2 vss {2*cw_route*wscale*cscale}
ccs3 cs3 vss {2*cw_route*wscale*cscale}
.ends ctle
