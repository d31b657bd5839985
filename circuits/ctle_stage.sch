v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage: one stage of the two-stage CTLE (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1).
Topology: NMOS differential pair NN1/NN2 (inp drives NN1, whose drain is outn, so outp - outn follows inp - inn),
600 ohm loads RL1/RL2 to vdd, source degeneration RS = 1200 ohm between the sources srcp/srcn in parallel
with a 4-bit binary switched capacitor bank, and a current source per side NT1/NT2 mirrored from the diode ND1,
which RB = 9 kohm feeds from vdd. No ideal source. 13 transistors.
Cs bank: bit k puts 2^k x 10 fF from each source to vss through the NMOS switch NS(k)P/NS(k)N of 2^k x 8 fins;
cs(k) at vdd turns the switch on (switch node at 0 V, Vgs = vdd). Code c gives 5 fF x c between the sources.
cs0 is the LSB. At code 0 the switches are off and only their junctions load the sources.
Transfer: zero 1/(Rs Cs), first pole (1 + gm Rs/2)/(Rs Cs), output pole 1/(RD CL); DC gain gm RD/(1 + gm Rs/2).
Sizes and reasons:
- NN1/NN2 96 fins: moderate inversion; gm RD sets the peak gain; a large pair also keeps the offset low, at the
  cost of the gate load on the stage before. Its Vgs (about 0.30 V at ss) sets the tail's drain voltage:
  the input common mode (5/7 vdd from rx_term, 0.475 V at ss, for the first stage) less that Vgs.
- RL 600 ohm: a small drop keeps the outputs near the next stage's and the latches' input common mode at every
  corner; a low RD keeps the second stage's output pole, with nine latches and their routes, above the 8 GHz
  where the boost is judged.
- RS 1200 ohm: 1 + gm Rs/2 sets the ratio between DC and the peak. With the tails saturated their output
  conductance shunts the degeneration less than near triode, so 1200 ohm gives about the DC gain and boost
  that 1400 ohm gave with the 28-fin tails.
- NT1/NT2 96 fins from ND1 12 fins (8:1): about 2.7 uA a fin at ss, where the tail's Vdsat is 0.118 V against
  a drain at 0.174 V (first stage, the least of both stages and all corners: 56 mV in saturation; the
  operating point of benches/ctle_ac.sp under signoff sim, schematic netlists). A tail of 28 fins
  (8.7 uA a fin, Vdsat 0.183 V) sat 6 mV in triode at ss. The current follows (vdd - Vgs)/RB on purpose:
  the load drop RD I then moves with rscale and vdd so that the outputs stay at 0.45 to 0.55 V at every corner
  (0.486 to 0.524 V, both stages).
- RB 9 kohm: 43 uA in the bias branch at tt (6 % of the stage's current); 319 uA a side at tt, 256 uA at ss
  and 414 uA at ff (the corners' rscale and vdd, as above).
- Cs unit 10 fF: full code (75 fF between the sources) puts the zero and the first pole around 8 GHz for the
  boost that the specification asks of the two stages (at most 3 dB at the lowest code, at least 11 dB at the
  highest, every corner); benches/ctle_ac.sp prints it (boost_lowest_db, boost_highest_db) with the tails'
  operating point (tail1_vds_mv, tail1_vdsat_mv, tail_margin_mv).
- Switches 8 fins per 10 fF: the switch's on resistance with its capacitor puts a pole well above 8 GHz, and
  its junctions load the sources at code 0 little.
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
C {res.sym} 0 -680 0 0 {name=RL1 m=1 value="'600*rscale'"}
C {lab_pin.sym} 0 -710 0 0 {name=l1 lab=vdd}
C {res.sym} 400 -680 0 0 {name=RL2 m=1 value="'600*rscale'"}
C {lab_pin.sym} 400 -710 0 0 {name=l2 lab=vdd}
C {asap7_nfet.sym} -20 -520 0 0 {name=NN1 model=nmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 420 -520 0 1 {name=NN2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 40 -520 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 360 -520 0 0 {name=l4 lab=vss}
C {res.sym} 200 -420 3 0 {name=RS m=1 value="'1200*rscale'"}
C {asap7_nfet.sym} 20 -150 0 1 {name=NT1 model=nmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 380 -150 0 0 {name=NT2 model=nmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 180 -150 0 0 {name=ND1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 0 -120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 400 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 200 -120 0 1 {name=l7 lab=vss}
C {res.sym} 200 -300 0 0 {name=RB m=1 value="'9000*rscale'"}
C {lab_pin.sym} 200 -330 0 0 {name=l8 lab=vdd}
C {lab_wire.sym} 280 -230 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_wire.sym} -120 -380 0 0 {name=l10 sig_type=std_logic lab=srcp}
C {lab_wire.sym} 440 -380 0 0 {name=l11 sig_type=std_logic lab=srcn}
C {capa.sym} -260 -350 0 0 {name=CS0P m=1 value="'10f*cscale'"}
C {asap7_nfet.sym} -280 -230 0 0 {name=NS0P model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -260 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -300 -230 0 0 {name=l13 sig_type=std_logic lab=cs0}
C {capa.sym} 600 -350 0 0 {name=CS0N m=1 value="'10f*cscale'"}
C {asap7_nfet.sym} 620 -230 0 1 {name=NS0N model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 600 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 -230 0 1 {name=l15 sig_type=std_logic lab=cs0}
C {capa.sym} -540 -350 0 0 {name=CS1P m=1 value="'20f*cscale'"}
C {asap7_nfet.sym} -560 -230 0 0 {name=NS1P model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -540 -200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -580 -230 0 0 {name=l17 sig_type=std_logic lab=cs1}
C {capa.sym} 880 -350 0 0 {name=CS1N m=1 value="'20f*cscale'"}
C {asap7_nfet.sym} 900 -230 0 1 {name=NS1N model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=cs1}
C {capa.sym} -820 -350 0 0 {name=CS2P m=1 value="'40f*cscale'"}
C {asap7_nfet.sym} -840 -230 0 0 {name=NS2P model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -820 -200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -860 -230 0 0 {name=l21 sig_type=std_logic lab=cs2}
C {capa.sym} 1160 -350 0 0 {name=CS2N m=1 value="'40f*cscale'"}
C {asap7_nfet.sym} 1180 -230 0 1 {name=NS2N model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1160 -200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1200 -230 0 1 {name=l23 sig_type=std_logic lab=cs2}
C {capa.sym} -1100 -350 0 0 {name=CS3P m=1 value="'80f*cscale'"}
C {asap7_nfet.sym} -1120 -230 0 0 {name=NS3P model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} -1100 -200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -1140 -230 0 0 {name=l25 sig_type=std_logic lab=cs3}
C {capa.sym} 1440 -350 0 0 {name=CS3N m=1 value="'80f*cscale'"}
C {asap7_nfet.sym} 1460 -230 0 1 {name=NS3N model=nmos_lvt l=20n nfin=64}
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
