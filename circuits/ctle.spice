* ctle: the two-stage continuous-time linear equaliser of Stabaud, hand-written SPICE above the leaf
* schematic ctle_stage (its netlist comes from the build).
*
* Topology (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1): two identical
* source-degenerated NMOS differential pairs in cascade, both with high-frequency boost and one shared
* 4-bit Cs code (cs0 the LSB; a bit at vdd switches its capacitors in). Each stage: pair NN1/NN2
* (96 fins), Rs = 1200 ohm between the sources in parallel with the switched bank Cs (2^k x 10 fF from
* each source to vss per bit through an NMOS switch, so 5 fF x code between the sources), a current
* source per side (96 fins, mirrored 8:1 from a 12-fin diode fed from vdd by 9 kohm) and 600 ohm loads
* to vdd; 13 transistors a stage. Zero at 1/(Rs Cs), first pole at (1 + gm Rs/2)/(Rs Cs), output pole at
* 1/(RD CL).
*
* Why two stages (the reason given in section 4.1 of the same thesis): the output of the CTLE carries the
* nine latch inputs and their routes (about 6 fF of gates and 5 fF of wire a side here), and that load
* limits how far up one stage's boost reaches; in two stages the first one sees only the second one's
* gates (3.6 fF a side) and 1 fF of wire, so the boost of the pair reaches higher.
*
* Why these sizes (operating point and boost from benches/ctle_ac.sp under `signoff sim` at tt, ss and ff,
* schematic netlists; it prints the tails' operating point as figures):
* - inputs at 0.50 V (rx_term's divider at tt; 5/7 vdd, 0.475 V at ss) and outputs at 0.486 to 0.524 V
*   over the corners: the second stage takes the first one's output common mode as its input common
*   mode, so the stages are one cell;
* - 0.319 mA a side at tt through 600 ohm drops 0.19 V; the mirror makes the current follow
*   (vdd - Vgs)/RB, so the drop moves with rscale and vdd together and the outputs stay inside 0.45 to
*   0.55 V (0.256 mA at ss, 0.414 mA at ff);
* - the tail's drain sits at the stage's input common mode less the pair's Vgs: 0.174 V in the first stage
*   at ss, the least of all. 96 fins at about 2.7 uA a fin put its Vdsat at 0.118 V there (BSIM-CMG's
*   vdssat), 56 mV in saturation; 85 mV at tt, 112 mV at ff. A tail of 28 fins (Vdsat 0.183 V at ss) sat
*   6 mV in triode at ss and 15 mV in saturation at tt;
* - 96 input fins at 3.3 uA a fin, moderate inversion: gm RD sets the peak gain of a stage;
* - Rs = 1200 ohm: 1 + gm Rs/2 is the most a stage can lift 8 GHz over DC; with the tails saturated their
*   output conductance shunts the degeneration less than it did near triode, so 1200 ohm gives the DC gain
*   (-3.55 dB at tt from the pads, both stages) and boost that 1400 ohm gave with the 28-fin tails;
* - Cs at code 15 (75 fF between the sources) puts the zero near 1.5 GHz and the first pole near 7 GHz
*   at tt (hand estimate); two stages give 15.8 dB of boost at 8 GHz at tt, 14.5 dB at ss and 14.9 dB at ff,
*   against the 11 dB that the specification asks; code 0 gives -0.09 to -0.34 dB, against at most 3 dB;
* - the switch of bit k has 2^k x 8 fins (660 ohm on for 8 fins at tt), a pole at 24 GHz with its
*   capacitor;
* - both stages draw 1.37 mA from vdd at tt (0.96 mW; 0.73 mW at ss, 1.30 mW at ff).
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
