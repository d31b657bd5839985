v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: divide-by-two of the 4 GHz data clock ck_p/ck_n (ck0/ck180), giving two 2 GHz pairs.
Topology: a master-slave toggle flip-flop of two static CMOS latches, each with both polarities:
two clocked inverters (vdd - data PMOS - clock PMOS - out - clock NMOS - data NMOS - vss) write the
two sides, and a weak cross-coupled inverter pair holds them.
  Master (MA, MB, MKA, MKB), transparent while ck_p is low: qq_p = not q_p, qq_n = not q_n.
  Slave (SA, SB, SKA, SKB), transparent while ck_p is high: q_p = not qq_n, q_n = not qq_p.
So q_p/q_n change just after each rising edge of ck_p and qq_p/qq_n just after each falling edge:
qq leads q by half an input period (125 ps at 4 GHz) with the same polarity. No bias, no static current.
No reset: the slice's deck gives the divider a power-up state (slave pair low, master pair high), since with ck_p low at DC the
operating point can sit near the slave's metastable point.
Sizes:
  Clocked inverters, PMOS 5 fins and NMOS 4 fins (data and clock device alike): each output carries the clkbuf input, its route,
  the next latch's gates, the keepers and local wire; the PMOS/NMOS ratio balances rise and fall on q.
  Keepers 1 fin: the weakest device, so that the clocked inverters overwrite them; they hold the state
  statically at any clock rate.
  NPMKA 2 fins (every other keeper device 1 fin): a deliberate asymmetry. A fully symmetric divider has
  its DC operating point at the metastable state and leaves it only by numerical noise. With this PMOS the
  master prefers qq_p high, so the transient leaves that point whichever latch is transparent at DC. Cost: a
  small rise-fall spread on qq_n.
Wire loads: every net but vdd and vss, ports included, carries cw_local*wscale*cscale to vss.
} 1700 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=ck_p}
C {lab_pin.sym} -200 -300 0 0 {name=l1 lab=ck_p}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=ck_n}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=ck_n}
C {opin.sym} -200 -240 0 0 {name=p3 lab=q_p}
C {lab_pin.sym} -200 -240 0 0 {name=l3 lab=q_p}
C {opin.sym} -200 -210 0 0 {name=p4 lab=q_n}
C {lab_pin.sym} -200 -210 0 0 {name=l4 lab=q_n}
C {opin.sym} -200 -180 0 0 {name=p5 lab=qq_p}
C {lab_pin.sym} -200 -180 0 0 {name=l5 lab=qq_p}
C {opin.sym} -200 -150 0 0 {name=p6 lab=qq_n}
C {lab_pin.sym} -200 -150 0 0 {name=l6 lab=qq_n}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} -200 -120 0 0 {name=l7 lab=vdd}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=vss}
C {lab_pin.sym} -200 -90 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=NPMA1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mpa}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q_p}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
C {asap7_pfet.sym} 200 0 0 0 {name=NPMA2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=qq_p}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ck_p}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=mpa}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 400 0 0 0 {name=NNMA2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=qq_p}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ck_n}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=mna}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 600 0 0 0 {name=NNMA1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=mna}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=q_p}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 800 0 0 0 {name=NPMB1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=mpb}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=q_n}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 1000 0 0 0 {name=NPMB2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=qq_n}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=ck_p}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=mpb}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 1200 0 0 0 {name=NNMB2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=qq_n}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=ck_n}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=mnb}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
C {asap7_nfet.sym} 1400 0 0 0 {name=NNMB1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 -30 0 0 {name=l37 lab=mnb}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=q_n}
C {lab_pin.sym} 1420 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 0 200 0 0 {name=NPMKA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=qq_p}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=qq_n}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 200 200 0 0 {name=NNMKA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=qq_p}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=qq_n}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 400 200 0 0 {name=NPMKB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=qq_n}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=qq_p}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vdd}
C {asap7_nfet.sym} 600 200 0 0 {name=NNMKB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=qq_n}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=qq_p}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {asap7_pfet.sym} 800 200 0 0 {name=NPSA1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=spa}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=qq_n}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vdd}
C {asap7_pfet.sym} 1000 200 0 0 {name=NPSA2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=q_p}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=ck_n}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=spa}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 1200 200 0 0 {name=NNSA2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=q_p}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=ck_p}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=sna}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {asap7_nfet.sym} 1400 200 0 0 {name=NNSA1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=sna}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=qq_n}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=NPSB1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 370 0 0 {name=l73 lab=spb}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=qq_p}
C {lab_pin.sym} 20 430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=vdd}
C {asap7_pfet.sym} 200 400 0 0 {name=NPSB2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 370 0 0 {name=l77 lab=q_n}
C {lab_pin.sym} 180 400 0 0 {name=l78 lab=ck_n}
C {lab_pin.sym} 220 430 0 0 {name=l79 lab=spb}
C {lab_pin.sym} 220 400 0 0 {name=l80 lab=vdd}
C {asap7_nfet.sym} 400 400 0 0 {name=NNSB2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 370 0 0 {name=l81 lab=q_n}
C {lab_pin.sym} 380 400 0 0 {name=l82 lab=ck_p}
C {lab_pin.sym} 420 430 0 0 {name=l83 lab=snb}
C {lab_pin.sym} 420 400 0 0 {name=l84 lab=vss}
C {asap7_nfet.sym} 600 400 0 0 {name=NNSB1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 370 0 0 {name=l85 lab=snb}
C {lab_pin.sym} 580 400 0 0 {name=l86 lab=qq_p}
C {lab_pin.sym} 620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l88 lab=vss}
C {asap7_pfet.sym} 800 400 0 0 {name=NPSKA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l89 lab=q_p}
C {lab_pin.sym} 780 400 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 820 430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l92 lab=vdd}
C {asap7_nfet.sym} 1000 400 0 0 {name=NNSKA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l93 lab=q_p}
C {lab_pin.sym} 980 400 0 0 {name=l94 lab=q_n}
C {lab_pin.sym} 1020 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l96 lab=vss}
C {asap7_pfet.sym} 1200 400 0 0 {name=NPSKB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l97 lab=q_n}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=q_p}
C {lab_pin.sym} 1220 430 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l100 lab=vdd}
C {asap7_nfet.sym} 1400 400 0 0 {name=NNSKB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l101 lab=q_n}
C {lab_pin.sym} 1380 400 0 0 {name=l102 lab=q_p}
C {lab_pin.sym} 1420 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l104 lab=vss}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 670 0 0 {name=l105 lab=ck_p}
C {lab_pin.sym} 0 730 0 0 {name=l106 lab=vss}
C {capa.sym} 100 700 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 100 670 0 0 {name=l107 lab=ck_n}
C {lab_pin.sym} 100 730 0 0 {name=l108 lab=vss}
C {capa.sym} 200 700 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 200 670 0 0 {name=l109 lab=q_p}
C {lab_pin.sym} 200 730 0 0 {name=l110 lab=vss}
C {capa.sym} 300 700 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 300 670 0 0 {name=l111 lab=q_n}
C {lab_pin.sym} 300 730 0 0 {name=l112 lab=vss}
C {capa.sym} 400 700 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 400 670 0 0 {name=l113 lab=qq_p}
C {lab_pin.sym} 400 730 0 0 {name=l114 lab=vss}
C {capa.sym} 500 700 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 500 670 0 0 {name=l115 lab=qq_n}
C {lab_pin.sym} 500 730 0 0 {name=l116 lab=vss}
C {capa.sym} 600 700 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 670 0 0 {name=l117 lab=mpa}
C {lab_pin.sym} 600 730 0 0 {name=l118 lab=vss}
C {capa.sym} 700 700 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 700 670 0 0 {name=l119 lab=mna}
C {lab_pin.sym} 700 730 0 0 {name=l120 lab=vss}
C {capa.sym} 800 700 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 800 670 0 0 {name=l121 lab=mpb}
C {lab_pin.sym} 800 730 0 0 {name=l122 lab=vss}
C {capa.sym} 900 700 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 900 670 0 0 {name=l123 lab=mnb}
C {lab_pin.sym} 900 730 0 0 {name=l124 lab=vss}
C {capa.sym} 1000 700 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1000 670 0 0 {name=l125 lab=spa}
C {lab_pin.sym} 1000 730 0 0 {name=l126 lab=vss}
C {capa.sym} 1100 700 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1100 670 0 0 {name=l127 lab=sna}
C {lab_pin.sym} 1100 730 0 0 {name=l128 lab=vss}
C {capa.sym} 1200 700 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1200 670 0 0 {name=l129 lab=spb}
C {lab_pin.sym} 1200 730 0 0 {name=l130 lab=vss}
C {capa.sym} 1300 700 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1300 670 0 0 {name=l131 lab=snb}
C {lab_pin.sym} 1300 730 0 0 {name=l132 lab=vss}
