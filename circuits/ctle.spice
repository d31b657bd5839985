* ctle: the two-stage continuous-time linear equaliser of Stabaud, hand-written SPICE above the leaf
* schematic ctle_stage (its netlist comes from the build).
*
* Topology (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1): two identical
* source-degenerated NMOS differential pairs in cascade, both with high-frequency boost and one shared
* 4-bit Cs code (cs0 the LSB; a bit at vdd switches its capacitors in). Each stage: pair NN1/NN2
* (96 fins), Rs = 1400 ohm between the sources in parallel with the switched bank Cs (2^k x 10 fF from
* each source to vss per bit through an NMOS switch, so 5 fF x code between the sources), a current
* source per side (28 fins, mirrored from a 4-fin diode fed from vdd by 5 kohm) and 600 ohm loads to
* vdd; 13 transistors a stage. Zero at 1/(Rs Cs), first pole at (1 + gm Rs/2)/(Rs Cs), output pole at
* 1/(RD CL).
*
* Why two stages (the reason given in section 4.1 of the same thesis): the output of the CTLE carries the
* nine latch inputs and their routes (about 6 fF of gates and 5 fF of wire a side here), and that load
* limits how far up one stage's boost reaches; in two stages the first one sees only the second one's
* gates (3.6 fF a side) and 1 fF of wire, so the boost of the pair reaches higher.
*
* Why these sizes (operating point from a hand-run op of the schematic netlists; boost from hand runs of
* benches/ctle_ac.sp at tt, ss and ff):
* - inputs at 0.50 V (rx_term's divider at tt) and outputs at 0.49 to 0.51 V over the corners: the second
*   stage takes the first one's output common mode as its input common mode, so the stages are one cell;
* - 0.327 mA a side at tt through 600 ohm drops 0.2 V; the mirror makes the current follow
*   (vdd - Vgs)/RB, so the drop does not move with rscale and the outputs stay inside 0.45 to 0.55 V;
* - 96 input fins at 3.4 uA a fin, moderate inversion: gm = 5.6 mS at tt, gm RD = 3.4, the peak gain of
*   a stage;
* - Rs = 1400 ohm: 1 + gm Rs/2 = 4.9 at tt, the most a stage can lift 8 GHz over DC; the DC gain of
*   the two stages from the pads is -3.5 dB at tt;
* - Cs at code 15 (75 fF between the sources) puts the zero near 1.5 GHz and the first pole near 7 GHz
*   at tt (hand estimate); two stages give 15.9 dB of boost at 8 GHz at tt and 14.8 dB at ss and ff,
*   against the 11 dB that the specification asks; code 0 gives -0.3 to -0.7 dB, against at most 3 dB;
* - the switch of bit k has 2^k x 8 fins (660 ohm on for 8 fins at tt), a pole at 24 GHz with its
*   capacitor;
* - both stages draw 1.42 mA from vdd at tt (0.99 mW).
*
* Wire loads: the nets between the stages (midp, midn) reach two blocks and carry 2 x cw_route each; each
* cs net reaches both stages and carries 2 x cw_route. The ports inp, inn, outp, outn are loaded by the
* level above (rx_slice or the bench).

.subckt ctle inp inn outp outn cs0 cs1 cs2 cs3 vdd vss
x1 inp inn midp midn cs0 cs1 cs2 cs3 vdd vss ctle_stage
x2 midp midn outp outn cs0 cs1 cs2 cs3 vdd vss ctle_stage
cmidp midp vss {2*cw_route*wscale*cscale}
cmidn midn vss {2*cw_route*wscale*cscale}
ccs0 cs0 vss {2*cw_route*wscale*cscale}
ccs1 cs1 vss {2*cw_route*wscale*cscale}
ccs2 cs2 vss {2*cw_route*wscale*cscale}
ccs3 cs3 vss {2*cw_route*wscale*cscale}
.ends ctle
