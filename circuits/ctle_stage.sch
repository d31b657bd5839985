v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param nin=96 ntail=96 rl=600 rs=1200 rb=9000 cu=10f nsw=8
.param nsw2=\{2*nsw\} nsw4=\{4*nsw\} nsw8=\{8*nsw\}}
E {}
T {ctle_stage: one stage of the two-stage CTLE (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1).
Topology: NMOS differential pair NN1/NN2 (inp drives NN1, whose drain is outn, so outp - outn follows inp - inn),
loads RL1/RL2 to vdd, source degeneration RS between the sources srcp/srcn in parallel with a 4-bit binary
switched capacitor bank, and a current source per side NT1/NT2 mirrored from the diode ND1, which RB feeds from
vdd. No ideal source. 13 transistors.
Sizes are subcircuit parameters: nin (pair fins), ntail (tail fins), rl, rs (ohm, times rscale), cu (the bank's
unit, times cscale), nsw (fins of the LSB switch; nsw2, nsw4, nsw8 follow from it). The .param lines of this
sheet's spice block give the defaults, the first cut's sizes (96, 96, 600, 1200, 10 fF, 8); circuits/ctle.spice
gives each of its two instances its own (first stage 144, 144, 400, 800, 30 fF, 24; second 288, 288, 200, 400,
60 fF, 48). ND1 (12 fins) and RB (9 kohm) are the same in both: ntail sets the mirror ratio.
Cs bank: bit k puts 2^k x cu from each source to vss through the NMOS switch NS(k)P/NS(k)N of 2^k x nsw fins;
cs(k) at vdd turns the switch on (switch node at 0 V, Vgs = vdd). Code c gives cu/2 x c between the sources.
cs0 is the LSB. At code 0 the switches are off and only their junctions load the sources.
Transfer: zero 1/(RS Cs), first pole (1 + gm RS/2)/(RS Cs), output pole 1/(RL CL); DC gain gm RL/(1 + gm RS/2).
Sizes and reasons (figures from benches/ctle_ac.sp under signoff sim at tt, ss, ff and at ss with the wires
doubled, 2026-12-19, schematic netlists; circuits/ctle.spice gives all of them):
- Each stage is the first cut scaled by the load it drives: fins and current times k, RL and RS over k, so that
  gm RL, the load drop and every node voltage stay the first cut's while the output pole moves up. The second
  stage (k = 3) drives nine latch inputs (17.27 fF a side with the clock high, 6.16 fF in reset at tt; the
  bench holds five high and four in reset) and their route; the first (k = 1.5) only the second's gates.
- NN1/NN2: moderate inversion; gm RL sets the peak gain. Their Vgs (about 0.30 V at ss) sets the tail's drain
  voltage: the stage's input common mode less that Vgs.
- RL: the drop RL I (about 0.19 V) puts the outputs at 486 to 524 mV over the corners, inside 0.45 to 0.55 V,
  at the next stage's and the latches' input common mode.
- RS: 1 + gm RS/2 sets the ratio between DC and the peak; DC gain from the pads -3.52 / -4.31 / -3.08 dB at
  tt / ss / ff (both stages).
- NT1/NT2 mirrored from ND1 (12 fins): ntail / 12 times the bias branch, about 2.7 uA a fin at ss, where the
  first stage's tail has Vdsat 118.3 mV against a drain at 174.1 mV (56 mV in saturation, the least of the
  four tails and the corners; 85 mV at tt, 112 mV at ff). A tail of 28 fins at 8.7 uA a fin sat 6 mV in triode
  at ss (docs/failures.md). The current follows (vdd - Vgs)/RB on purpose: the drop RL I then moves with rscale
  and vdd so that the outputs stay inside 0.45 to 0.55 V at every corner.
- RB 9 kohm: 43 uA in each bias branch at tt; both stages draw 2.968 / 2.390 / 3.830 mA at tt / ss / ff.
- cu: code 15 puts the zero at 1/(2 pi RS/2 15 cu), 0.88 GHz at tt in both stages; under the latches' clocked
  load a zero that low is what lifts 8 GHz over DC: boost at code 15 14.96 / 13.02 / 15.30 dB, 12.60 dB at ss
  with the wires doubled (at least 11); code 0 -3.64 / -3.32 / -3.82 dB, -3.68 dB (at most 3). The scaled
  first cut's units (15 / 30 fF) gave 10.38 dB at ss with the wires doubled under this load.
- nsw: 8 fins per 10 fF of unit, as the first cut: the switch's on resistance (660 ohm for 8 fins at tt) with
  its capacitor puts a pole near 24 GHz, and its junctions load the sources at code 0 little.
Drawn: the pair and its loads in the middle, RS between the sources, the Cs bank of srcp to the left and of
srcn to the right, the tails and their mirror below; the bulk of every device is vss (tied to the source where
the source is vss). Labels on the ports, the supplies and the long nets (srcp, srcn, nbias, cs0..cs3).
Every net but vdd and vss carries cw_local (CW1 to CW19, each drawn on its net).} -700 -1560 0 0 0.3 0.3 {}
N 0 -650 0 -630 {lab=outn}
N 0 -630 0 -550 {lab=outn}
N 0 -630 -120 -630 {lab=outn}
N -120 -630 -200 -630 {lab=outn}
N 400 -650 400 -630 {lab=outp}
N 400 -630 400 -550 {lab=outp}
N 400 -630 520 -630 {lab=outp}
N 520 -630 600 -630 {lab=outp}
N -200 -520 -120 -520 {lab=inp}
N -120 -520 -40 -520 {lab=inp}
N 600 -520 520 -520 {lab=inn}
N 520 -520 440 -520 {lab=inn}
N 0 -520 40 -520 {lab=vss}
N 400 -520 360 -520 {lab=vss}
N 0 -490 0 -420 {lab=srcp}
N 0 -420 0 -380 {lab=srcp}
N 0 -380 0 -180 {lab=srcp}
N 400 -490 400 -420 {lab=srcn}
N 400 -420 400 -380 {lab=srcn}
N 400 -380 400 -180 {lab=srcn}
N 0 -420 170 -420 {lab=srcp}
N 230 -420 400 -420 {lab=srcn}
N 0 -150 0 -120 {lab=vss}
N 400 -150 400 -120 {lab=vss}
N 200 -150 200 -120 {lab=vss}
N 40 -150 40 -230 {lab=nbias}
N 160 -150 160 -230 {lab=nbias}
N 200 -180 200 -230 {lab=nbias}
N 360 -150 360 -230 {lab=nbias}
N 40 -230 160 -230 {lab=nbias}
N 160 -230 200 -230 {lab=nbias}
N 200 -230 280 -230 {lab=nbias}
N 280 -230 360 -230 {lab=nbias}
N 200 -270 200 -230 {lab=nbias}
N 0 -380 -120 -380 {lab=srcp}
N -120 -380 -260 -380 {lab=srcp}
N -260 -380 -540 -380 {lab=srcp}
N -540 -380 -820 -380 {lab=srcp}
N -820 -380 -1100 -380 {lab=srcp}
N 400 -380 440 -380 {lab=srcn}
N 440 -380 600 -380 {lab=srcn}
N 600 -380 880 -380 {lab=srcn}
N 880 -380 1160 -380 {lab=srcn}
N 1160 -380 1440 -380 {lab=srcn}
N -260 -320 -260 -300 {lab=}
N -260 -300 -260 -260 {lab=}
N -260 -230 -260 -200 {lab=vss}
N -260 -300 -160 -300 {lab=}
N 600 -320 600 -300 {lab=}
N 600 -300 600 -260 {lab=}
N 600 -230 600 -200 {lab=vss}
N 600 -300 500 -300 {lab=}
N -540 -320 -540 -300 {lab=}
N -540 -300 -540 -260 {lab=}
N -540 -230 -540 -200 {lab=vss}
N -540 -300 -440 -300 {lab=}
N 880 -320 880 -300 {lab=}
N 880 -300 880 -260 {lab=}
N 880 -230 880 -200 {lab=vss}
N 880 -300 780 -300 {lab=}
N -820 -320 -820 -300 {lab=}
N -820 -300 -820 -260 {lab=}
N -820 -230 -820 -200 {lab=vss}
N -820 -300 -720 -300 {lab=}
N 1160 -320 1160 -300 {lab=}
N 1160 -300 1160 -260 {lab=}
N 1160 -230 1160 -200 {lab=vss}
N 1160 -300 1060 -300 {lab=}
N -1100 -320 -1100 -300 {lab=}
N -1100 -300 -1100 -260 {lab=}
N -1100 -230 -1100 -200 {lab=vss}
N -1100 -300 -1000 -300 {lab=}
N 1440 -320 1440 -300 {lab=}
N 1440 -300 1440 -260 {lab=}
N 1440 -230 1440 -200 {lab=vss}
N 1440 -300 1340 -300 {lab=}
N -500 0 -440 0 {lab=cs0}
N -340 0 -280 0 {lab=cs1}
N -180 0 -120 0 {lab=cs2}
N -20 0 40 0 {lab=cs3}
C {ipin.sym} -200 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} 600 -520 0 1 {name=p2 lab=inn}
C {opin.sym} 600 -630 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -630 0 1 {name=p4 lab=outn}
C {ipin.sym} -500 0 0 0 {name=p5 lab=cs0}
C {ipin.sym} -340 0 0 0 {name=p6 lab=cs1}
C {ipin.sym} -180 0 0 0 {name=p7 lab=cs2}
C {ipin.sym} -20 0 0 0 {name=p8 lab=cs3}
C {iopin.sym} -700 -760 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -720 0 0 {name=p10 lab=vss}
C {res.sym} 0 -680 0 0 {name=RL1 m=1 value="'rl*rscale'"}
C {lab_pin.sym} 0 -710 0 0 {name=l1 lab=vdd}
C {res.sym} 400 -680 0 0 {name=RL2 m=1 value="'rl*rscale'"}
C {lab_pin.sym} 400 -710 0 0 {name=l2 lab=vdd}
C {asap7_nfet.sym} -20 -520 0 0 {name=NN1 model=nmos_lvt l=20n nfin=nin}
C {asap7_nfet.sym} 420 -520 0 1 {name=NN2 model=nmos_lvt l=20n nfin=nin}
C {lab_pin.sym} 40 -520 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 360 -520 0 0 {name=l4 lab=vss}
C {res.sym} 200 -420 3 0 {name=RS m=1 value="'rs*rscale'"}
C {asap7_nfet.sym} 20 -150 0 1 {name=NT1 model=nmos_lvt l=20n nfin=ntail}
C {asap7_nfet.sym} 380 -150 0 0 {name=NT2 model=nmos_lvt l=20n nfin=ntail}
C {asap7_nfet.sym} 180 -150 0 0 {name=ND1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 0 -120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 400 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 200 -120 0 1 {name=l7 lab=vss}
C {res.sym} 200 -300 0 0 {name=RB m=1 value="'rb*rscale'"}
C {lab_pin.sym} 200 -330 0 0 {name=l8 lab=vdd}
C {lab_wire.sym} 280 -230 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -120 -380 0 0 {name=l10 sig_type=std_logic lab=srcp}
C {lab_wire.sym} 440 -380 0 0 {name=l11 sig_type=std_logic lab=srcn}
C {capa.sym} -260 -350 0 0 {name=CS0P m=1 value="'cu*cscale'"}
C {asap7_nfet.sym} -280 -230 0 0 {name=NS0P model=nmos_lvt l=20n nfin=nsw}
C {lab_pin.sym} -260 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -300 -230 0 0 {name=l13 sig_type=std_logic lab=cs0}
C {capa.sym} 600 -350 0 0 {name=CS0N m=1 value="'cu*cscale'"}
C {asap7_nfet.sym} 620 -230 0 1 {name=NS0N model=nmos_lvt l=20n nfin=nsw}
C {lab_pin.sym} 600 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 -230 0 1 {name=l15 sig_type=std_logic lab=cs0}
C {capa.sym} -540 -350 0 0 {name=CS1P m=1 value="'2*cu*cscale'"}
C {asap7_nfet.sym} -560 -230 0 0 {name=NS1P model=nmos_lvt l=20n nfin=nsw2}
C {lab_pin.sym} -540 -200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -580 -230 0 0 {name=l17 sig_type=std_logic lab=cs1}
C {capa.sym} 880 -350 0 0 {name=CS1N m=1 value="'2*cu*cscale'"}
C {asap7_nfet.sym} 900 -230 0 1 {name=NS1N model=nmos_lvt l=20n nfin=nsw2}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=cs1}
C {capa.sym} -820 -350 0 0 {name=CS2P m=1 value="'4*cu*cscale'"}
C {asap7_nfet.sym} -840 -230 0 0 {name=NS2P model=nmos_lvt l=20n nfin=nsw4}
C {lab_pin.sym} -820 -200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -860 -230 0 0 {name=l21 sig_type=std_logic lab=cs2}
C {capa.sym} 1160 -350 0 0 {name=CS2N m=1 value="'4*cu*cscale'"}
C {asap7_nfet.sym} 1180 -230 0 1 {name=NS2N model=nmos_lvt l=20n nfin=nsw4}
C {lab_pin.sym} 1160 -200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1200 -230 0 1 {name=l23 sig_type=std_logic lab=cs2}
C {capa.sym} -1100 -350 0 0 {name=CS3P m=1 value="'8*cu*cscale'"}
C {asap7_nfet.sym} -1120 -230 0 0 {name=NS3P model=nmos_lvt l=20n nfin=nsw8}
C {lab_pin.sym} -1100 -200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -1140 -230 0 0 {name=l25 sig_type=std_logic lab=cs3}
C {capa.sym} 1440 -350 0 0 {name=CS3N m=1 value="'8*cu*cscale'"}
C {asap7_nfet.sym} 1460 -230 0 1 {name=NS3N model=nmos_lvt l=20n nfin=nsw8}
C {lab_pin.sym} 1440 -200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1480 -230 0 1 {name=l27 sig_type=std_logic lab=cs3}
C {capa.sym} -120 -490 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -120 -460 0 0 {name=l28 lab=vss}
C {capa.sym} 520 -490 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 520 -460 0 0 {name=l29 lab=vss}
C {capa.sym} 520 -600 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 520 -570 0 0 {name=l30 lab=vss}
C {capa.sym} -120 -600 0 0 {name=CW4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -120 -570 0 0 {name=l31 lab=vss}
C {capa.sym} -440 30 0 0 {name=CW5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -440 60 0 0 {name=l32 lab=vss}
C {capa.sym} -280 30 0 0 {name=CW6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -280 60 0 0 {name=l33 lab=vss}
C {capa.sym} -120 30 0 0 {name=CW7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -120 60 0 0 {name=l34 lab=vss}
C {capa.sym} 40 30 0 0 {name=CW8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 40 60 0 0 {name=l35 lab=vss}
C {capa.sym} -120 -350 0 0 {name=CW9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -120 -320 0 0 {name=l36 lab=vss}
C {capa.sym} 440 -350 0 0 {name=CW10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 440 -320 0 0 {name=l37 lab=vss}
C {capa.sym} 280 -200 0 0 {name=CW11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 280 -170 0 1 {name=l38 lab=vss}
C {capa.sym} -160 -270 0 0 {name=CW12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -160 -240 0 0 {name=l39 lab=vss}
C {capa.sym} 500 -270 0 0 {name=CW13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 500 -240 0 0 {name=l40 lab=vss}
C {capa.sym} -440 -270 0 0 {name=CW14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -440 -240 0 0 {name=l41 lab=vss}
C {capa.sym} 780 -270 0 0 {name=CW15 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 780 -240 0 0 {name=l42 lab=vss}
C {capa.sym} -720 -270 0 0 {name=CW16 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -720 -240 0 0 {name=l43 lab=vss}
C {capa.sym} 1060 -270 0 0 {name=CW17 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1060 -240 0 0 {name=l44 lab=vss}
C {capa.sym} -1000 -270 0 0 {name=CW18 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -1000 -240 0 0 {name=l45 lab=vss}
C {capa.sym} 1340 -270 0 0 {name=CW19 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1340 -240 0 0 {name=l46 lab=vss}
