v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage: one stage of the two-stage CTLE (High-Speed Baud-Rate Clock and Data Recovery, sections 3.4 and 4.1).
Topology: NMOS differential pair NN1/NN2 (inp drives NN1, whose drain is outn, so outp - outn follows inp - inn),
600 ohm loads RL1/RL2 to vdd, source degeneration RS = 1400 ohm between the sources srcp/srcn in parallel
with a 4-bit binary switched capacitor bank, and a current source per side NT1/NT2 mirrored from the diode ND1,
which RB = 5 kohm feeds from vdd. No ideal source. 13 transistors.
Cs bank: bit k puts 2^k x 10 fF from each source to vss through the NMOS switch NS(k)P/NS(k)N of 2^k x 8 fins;
cs(k) at vdd turns the switch on (switch node at 0 V, Vgs = vdd). Code c gives 5 fF x c between the sources.
cs0 is the LSB. At code 0 the switches are off and only their junctions load the sources.
Transfer: zero 1/(Rs Cs), first pole (1 + gm Rs/2)/(Rs Cs), output pole 1/(RD CL); DC gain gm RD/(1 + gm Rs/2).
Sizes and reasons:
- NN1/NN2 96 fins: moderate inversion; gm RD sets the peak gain; a large pair also keeps the offset low, at the
  cost of the gate load on the stage before.
- RL 600 ohm: a small drop keeps the outputs near the next stage's and the latches' input common mode at every
  corner; a low RD keeps the second stage's output pole, with nine latches and their routes, above the 8 GHz
  where the boost is judged.
- RS 1400 ohm: 1 + gm Rs/2 sets the ratio between DC and the peak.
- NT1/NT2 28 fins from ND1 4 fins: the current follows (vdd - Vgs)/RB, so the load drop RD I does not move
  with rscale.
- RB 5 kohm: a small share of the stage's current in the bias branch.
- Cs unit 10 fF: full code (75 fF between the sources) puts the zero and the first pole around 8 GHz for the
  boost that the specification asks of the two stages (at most 3 dB at the lowest code, at least 11 dB at the
  highest, every corner); benches/ctle_ac.sp prints it (boost_lowest_db, boost_highest_db).
- Switches 8 fins per 10 fF: the switch's on resistance with its capacitor puts a pole well above 8 GHz, and
  its junctions load the sources at code 0 little.
Every net but vdd and vss carries cw_local.
} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -500 -660 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -620 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -580 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -540 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -500 0 0 {name=p5 lab=cs0}
C {ipin.sym} -500 -460 0 0 {name=p6 lab=cs1}
C {ipin.sym} -500 -420 0 0 {name=p7 lab=cs2}
C {ipin.sym} -500 -380 0 0 {name=p8 lab=cs3}
C {iopin.sym} -500 -340 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 -300 0 0 {name=p10 lab=vss}
C {res.sym} 0 -600 0 0 {name=RL1 m=1 value="'600*rscale'"}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=outn}
C {res.sym} 300 -600 0 0 {name=RL2 m=1 value="'600*rscale'"}
C {lab_pin.sym} 300 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -570 0 0 {name=l4 lab=outp}
C {asap7_nfet.sym} 0 -400 0 0 {name=NN1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=srcp}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 300 -400 0 0 {name=NN2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=srcn}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vss}
C {res.sym} 150 -250 0 0 {name=RS m=1 value="'1400*rscale'"}
C {lab_pin.sym} 150 -280 0 0 {name=l13 lab=srcp}
C {lab_pin.sym} 150 -220 0 0 {name=l14 lab=srcn}
C {asap7_nfet.sym} 0 -100 0 0 {name=NT1 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 -130 0 0 {name=l15 lab=srcp}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l18 lab=vss}
C {asap7_nfet.sym} 300 -100 0 0 {name=NT2 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=srcn}
C {lab_pin.sym} 280 -100 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 320 -70 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l22 lab=vss}
C {res.sym} 600 -250 0 0 {name=RB m=1 value="'5000*rscale'"}
C {lab_pin.sym} 600 -280 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 600 -220 0 0 {name=l24 lab=nbias}
C {asap7_nfet.sym} 600 -100 0 0 {name=ND1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vss}
C {capa.sym} 900 -400 0 0 {name=CS0P m=1 value="'10f*cscale'"}
C {lab_pin.sym} 900 -430 0 0 {name=l29 lab=srcp}
C {lab_pin.sym} 900 -370 0 0 {name=l30 lab=swp0}
C {asap7_nfet.sym} 900 -250 0 0 {name=NS0P model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -280 0 0 {name=l31 lab=swp0}
C {lab_pin.sym} 880 -250 0 0 {name=l32 lab=cs0}
C {lab_pin.sym} 920 -220 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 -250 0 0 {name=l34 lab=vss}
C {capa.sym} 1050 -400 0 0 {name=CS0N m=1 value="'10f*cscale'"}
C {lab_pin.sym} 1050 -430 0 0 {name=l35 lab=srcn}
C {lab_pin.sym} 1050 -370 0 0 {name=l36 lab=swn0}
C {asap7_nfet.sym} 1050 -250 0 0 {name=NS0N model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1070 -280 0 0 {name=l37 lab=swn0}
C {lab_pin.sym} 1030 -250 0 0 {name=l38 lab=cs0}
C {lab_pin.sym} 1070 -220 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1070 -250 0 0 {name=l40 lab=vss}
C {capa.sym} 1200 -400 0 0 {name=CS1P m=1 value="'20f*cscale'"}
C {lab_pin.sym} 1200 -430 0 0 {name=l41 lab=srcp}
C {lab_pin.sym} 1200 -370 0 0 {name=l42 lab=swp1}
C {asap7_nfet.sym} 1200 -250 0 0 {name=NS1P model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 -280 0 0 {name=l43 lab=swp1}
C {lab_pin.sym} 1180 -250 0 0 {name=l44 lab=cs1}
C {lab_pin.sym} 1220 -220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 -250 0 0 {name=l46 lab=vss}
C {capa.sym} 1350 -400 0 0 {name=CS1N m=1 value="'20f*cscale'"}
C {lab_pin.sym} 1350 -430 0 0 {name=l47 lab=srcn}
C {lab_pin.sym} 1350 -370 0 0 {name=l48 lab=swn1}
C {asap7_nfet.sym} 1350 -250 0 0 {name=NS1N model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1370 -280 0 0 {name=l49 lab=swn1}
C {lab_pin.sym} 1330 -250 0 0 {name=l50 lab=cs1}
C {lab_pin.sym} 1370 -220 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1370 -250 0 0 {name=l52 lab=vss}
C {capa.sym} 1500 -400 0 0 {name=CS2P m=1 value="'40f*cscale'"}
C {lab_pin.sym} 1500 -430 0 0 {name=l53 lab=srcp}
C {lab_pin.sym} 1500 -370 0 0 {name=l54 lab=swp2}
C {asap7_nfet.sym} 1500 -250 0 0 {name=NS2P model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 -280 0 0 {name=l55 lab=swp2}
C {lab_pin.sym} 1480 -250 0 0 {name=l56 lab=cs2}
C {lab_pin.sym} 1520 -220 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1520 -250 0 0 {name=l58 lab=vss}
C {capa.sym} 1650 -400 0 0 {name=CS2N m=1 value="'40f*cscale'"}
C {lab_pin.sym} 1650 -430 0 0 {name=l59 lab=srcn}
C {lab_pin.sym} 1650 -370 0 0 {name=l60 lab=swn2}
C {asap7_nfet.sym} 1650 -250 0 0 {name=NS2N model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1670 -280 0 0 {name=l61 lab=swn2}
C {lab_pin.sym} 1630 -250 0 0 {name=l62 lab=cs2}
C {lab_pin.sym} 1670 -220 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1670 -250 0 0 {name=l64 lab=vss}
C {capa.sym} 1800 -400 0 0 {name=CS3P m=1 value="'80f*cscale'"}
C {lab_pin.sym} 1800 -430 0 0 {name=l65 lab=srcp}
C {lab_pin.sym} 1800 -370 0 0 {name=l66 lab=swp3}
C {asap7_nfet.sym} 1800 -250 0 0 {name=NS3P model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1820 -280 0 0 {name=l67 lab=swp3}
C {lab_pin.sym} 1780 -250 0 0 {name=l68 lab=cs3}
C {lab_pin.sym} 1820 -220 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1820 -250 0 0 {name=l70 lab=vss}
C {capa.sym} 1950 -400 0 0 {name=CS3N m=1 value="'80f*cscale'"}
C {lab_pin.sym} 1950 -430 0 0 {name=l71 lab=srcn}
C {lab_pin.sym} 1950 -370 0 0 {name=l72 lab=swn3}
C {asap7_nfet.sym} 1950 -250 0 0 {name=NS3N model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1970 -280 0 0 {name=l73 lab=swn3}
C {lab_pin.sym} 1930 -250 0 0 {name=l74 lab=cs3}
C {lab_pin.sym} 1970 -220 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1970 -250 0 0 {name=l76 lab=vss}
C {capa.sym} 0 100 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 70 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 0 130 0 0 {name=l78 lab=vss}
C {capa.sym} 120 100 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 120 70 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 120 130 0 0 {name=l80 lab=vss}
C {capa.sym} 240 100 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 240 70 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 240 130 0 0 {name=l82 lab=vss}
C {capa.sym} 360 100 0 0 {name=CW4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 360 70 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 360 130 0 0 {name=l84 lab=vss}
C {capa.sym} 480 100 0 0 {name=CW5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 480 70 0 0 {name=l85 lab=cs0}
C {lab_pin.sym} 480 130 0 0 {name=l86 lab=vss}
C {capa.sym} 600 100 0 0 {name=CW6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 70 0 0 {name=l87 lab=cs1}
C {lab_pin.sym} 600 130 0 0 {name=l88 lab=vss}
C {capa.sym} 720 100 0 0 {name=CW7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 720 70 0 0 {name=l89 lab=cs2}
C {lab_pin.sym} 720 130 0 0 {name=l90 lab=vss}
C {capa.sym} 840 100 0 0 {name=CW8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 840 70 0 0 {name=l91 lab=cs3}
C {lab_pin.sym} 840 130 0 0 {name=l92 lab=vss}
C {capa.sym} 960 100 0 0 {name=CW9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 960 70 0 0 {name=l93 lab=srcp}
C {lab_pin.sym} 960 130 0 0 {name=l94 lab=vss}
C {capa.sym} 1080 100 0 0 {name=CW10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1080 70 0 0 {name=l95 lab=srcn}
C {lab_pin.sym} 1080 130 0 0 {name=l96 lab=vss}
C {capa.sym} 1200 100 0 0 {name=CW11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1200 70 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1200 130 0 0 {name=l98 lab=vss}
C {capa.sym} 1320 100 0 0 {name=CW12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1320 70 0 0 {name=l99 lab=swp0}
C {lab_pin.sym} 1320 130 0 0 {name=l100 lab=vss}
C {capa.sym} 1440 100 0 0 {name=CW13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1440 70 0 0 {name=l101 lab=swn0}
C {lab_pin.sym} 1440 130 0 0 {name=l102 lab=vss}
C {capa.sym} 1560 100 0 0 {name=CW14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1560 70 0 0 {name=l103 lab=swp1}
C {lab_pin.sym} 1560 130 0 0 {name=l104 lab=vss}
C {capa.sym} 1680 100 0 0 {name=CW15 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1680 70 0 0 {name=l105 lab=swn1}
C {lab_pin.sym} 1680 130 0 0 {name=l106 lab=vss}
C {capa.sym} 1800 100 0 0 {name=CW16 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1800 70 0 0 {name=l107 lab=swp2}
C {lab_pin.sym} 1800 130 0 0 {name=l108 lab=vss}
C {capa.sym} 1920 100 0 0 {name=CW17 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1920 70 0 0 {name=l109 lab=swn2}
C {lab_pin.sym} 1920 130 0 0 {name=l110 lab=vss}
C {capa.sym} 2040 100 0 0 {name=CW18 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2040 70 0 0 {name=l111 lab=swp3}
C {lab_pin.sym} 2040 130 0 0 {name=l112 lab=vss}
C {capa.sym} 2160 100 0 0 {name=CW19 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2160 70 0 0 {name=l113 lab=swn3}
C {lab_pin.sym} 2160 130 0 0 {name=l114 lab=vss}
