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
} -200 -720 0 0 0.3 0.3 {}
T {Wire loads (one on every net but vdd and vss)} -20 520 0 0 0.4 0.4 {}
T {Master latch (transparent while ck_p is low)} -120 -170 0 0 0.4 0.4 {}
T {Slave latch (transparent while ck_p is high)} 1580 -170 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=ck_n}
C {opin.sym} 1820 120 0 0 {name=p3 lab=q_p}
C {opin.sym} 2220 120 0 0 {name=p4 lab=q_n}
C {opin.sym} 120 120 0 0 {name=p5 lab=qq_p}
C {opin.sym} 520 120 0 0 {name=p6 lab=qq_n}
C {iopin.sym} -200 -120 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=vss}
C {asap7_pfet.sym} 0 0 2 1 {name=NPMA1 model=pmos_lvt l=20n nfin=5}
C {asap7_pfet.sym} 0 80 2 1 {name=NPMA2 model=pmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 0 160 0 0 {name=NNMA2 model=nmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 0 240 0 0 {name=NNMA1 model=nmos_lvt l=20n nfin=4}
C {asap7_pfet.sym} 400 0 2 1 {name=NPMB1 model=pmos_lvt l=20n nfin=5}
C {asap7_pfet.sym} 400 80 2 1 {name=NPMB2 model=pmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 400 160 0 0 {name=NNMB2 model=nmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 400 240 0 0 {name=NNMB1 model=nmos_lvt l=20n nfin=4}
C {asap7_pfet.sym} 860 70 2 1 {name=NPMKA model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 860 170 0 0 {name=NNMKA model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1100 70 2 1 {name=NPMKB model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1100 170 0 0 {name=NNMKB model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1700 0 2 1 {name=NPSA1 model=pmos_lvt l=20n nfin=5}
C {asap7_pfet.sym} 1700 80 2 1 {name=NPSA2 model=pmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 1700 160 0 0 {name=NNSA2 model=nmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 1700 240 0 0 {name=NNSA1 model=nmos_lvt l=20n nfin=4}
C {asap7_pfet.sym} 2100 0 2 1 {name=NPSB1 model=pmos_lvt l=20n nfin=5}
C {asap7_pfet.sym} 2100 80 2 1 {name=NPSB2 model=pmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 2100 160 0 0 {name=NNSB2 model=nmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 2100 240 0 0 {name=NNSB1 model=nmos_lvt l=20n nfin=4}
C {asap7_pfet.sym} 2560 70 2 1 {name=NPSKA model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2560 170 0 0 {name=NNSKA model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 2800 70 2 1 {name=NPSKB model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2800 170 0 0 {name=NNSKB model=nmos_lvt l=20n nfin=1}
C {capa.sym} 0 620 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 260 620 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 520 620 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 780 620 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1040 620 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1300 620 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1560 620 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 0 820 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 260 820 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 520 820 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 780 820 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1040 820 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1300 820 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1560 820 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
N 20 0 40 0 {lab=vdd}
N 40 -30 40 0 {lab=vdd}
N 20 -30 40 -30 {lab=vdd}
N 20 240 40 240 {lab=vss}
N 40 240 40 270 {lab=vss}
N 20 270 40 270 {lab=vss}
N 20 80 40 80 {lab=vdd}
N 20 160 40 160 {lab=vss}
N 20 30 20 40 {lab=mpa}
N 20 40 20 50 {lab=mpa}
N 20 190 20 200 {lab=mna}
N 20 200 20 210 {lab=mna}
N 20 110 20 120 {lab=qq_p}
N 20 120 20 130 {lab=qq_p}
N -80 0 -20 0 {lab=q_p}
N -80 0 -80 120 {lab=q_p}
N -80 120 -80 240 {lab=q_p}
N -80 240 -20 240 {lab=q_p}
N -120 120 -80 120 {lab=q_p}
N 420 0 440 0 {lab=vdd}
N 440 -30 440 0 {lab=vdd}
N 420 -30 440 -30 {lab=vdd}
N 420 240 440 240 {lab=vss}
N 440 240 440 270 {lab=vss}
N 420 270 440 270 {lab=vss}
N 420 80 440 80 {lab=vdd}
N 420 160 440 160 {lab=vss}
N 420 30 420 40 {lab=mpb}
N 420 40 420 50 {lab=mpb}
N 420 190 420 200 {lab=mnb}
N 420 200 420 210 {lab=mnb}
N 420 110 420 120 {lab=qq_n}
N 420 120 420 130 {lab=qq_n}
N 320 0 380 0 {lab=q_n}
N 320 0 320 120 {lab=q_n}
N 320 120 320 240 {lab=q_n}
N 320 240 380 240 {lab=q_n}
N 280 120 320 120 {lab=q_n}
N 840 70 840 120 {lab=qq_n}
N 840 120 840 170 {lab=qq_n}
N 880 100 880 120 {lab=qq_p}
N 880 120 880 140 {lab=qq_p}
N 880 70 900 70 {lab=vdd}
N 900 40 900 70 {lab=vdd}
N 880 40 900 40 {lab=vdd}
N 880 170 900 170 {lab=vss}
N 900 170 900 200 {lab=vss}
N 880 200 900 200 {lab=vss}
N 1080 70 1080 120 {lab=qq_p}
N 1080 120 1080 170 {lab=qq_p}
N 1120 100 1120 120 {lab=qq_n}
N 1120 120 1120 140 {lab=qq_n}
N 1120 70 1140 70 {lab=vdd}
N 1140 40 1140 70 {lab=vdd}
N 1120 40 1140 40 {lab=vdd}
N 1120 170 1140 170 {lab=vss}
N 1140 170 1140 200 {lab=vss}
N 1120 200 1140 200 {lab=vss}
N 20 120 120 120 {lab=qq_p}
N 420 120 520 120 {lab=qq_n}
N 880 120 960 120 {lab=qq_p}
N 960 120 1080 120 {lab=qq_p}
N 1120 120 1180 120 {lab=qq_n}
N 1180 120 1180 290 {lab=qq_n}
N 780 290 1010 290 {lab=qq_n}
N 1010 290 1180 290 {lab=qq_n}
N 780 120 780 290 {lab=qq_n}
N 780 120 840 120 {lab=qq_n}
N 1720 0 1740 0 {lab=vdd}
N 1740 -30 1740 0 {lab=vdd}
N 1720 -30 1740 -30 {lab=vdd}
N 1720 240 1740 240 {lab=vss}
N 1740 240 1740 270 {lab=vss}
N 1720 270 1740 270 {lab=vss}
N 1720 80 1740 80 {lab=vdd}
N 1720 160 1740 160 {lab=vss}
N 1720 30 1720 40 {lab=spa}
N 1720 40 1720 50 {lab=spa}
N 1720 190 1720 200 {lab=sna}
N 1720 200 1720 210 {lab=sna}
N 1720 110 1720 120 {lab=q_p}
N 1720 120 1720 130 {lab=q_p}
N 1620 0 1680 0 {lab=qq_n}
N 1620 0 1620 120 {lab=qq_n}
N 1620 120 1620 240 {lab=qq_n}
N 1620 240 1680 240 {lab=qq_n}
N 1580 120 1620 120 {lab=qq_n}
N 2120 0 2140 0 {lab=vdd}
N 2140 -30 2140 0 {lab=vdd}
N 2120 -30 2140 -30 {lab=vdd}
N 2120 240 2140 240 {lab=vss}
N 2140 240 2140 270 {lab=vss}
N 2120 270 2140 270 {lab=vss}
N 2120 80 2140 80 {lab=vdd}
N 2120 160 2140 160 {lab=vss}
N 2120 30 2120 40 {lab=spb}
N 2120 40 2120 50 {lab=spb}
N 2120 190 2120 200 {lab=snb}
N 2120 200 2120 210 {lab=snb}
N 2120 110 2120 120 {lab=q_n}
N 2120 120 2120 130 {lab=q_n}
N 2020 0 2080 0 {lab=qq_p}
N 2020 0 2020 120 {lab=qq_p}
N 2020 120 2020 240 {lab=qq_p}
N 2020 240 2080 240 {lab=qq_p}
N 1980 120 2020 120 {lab=qq_p}
N 2540 70 2540 120 {lab=q_n}
N 2540 120 2540 170 {lab=q_n}
N 2580 100 2580 120 {lab=q_p}
N 2580 120 2580 140 {lab=q_p}
N 2580 70 2600 70 {lab=vdd}
N 2600 40 2600 70 {lab=vdd}
N 2580 40 2600 40 {lab=vdd}
N 2580 170 2600 170 {lab=vss}
N 2600 170 2600 200 {lab=vss}
N 2580 200 2600 200 {lab=vss}
N 2780 70 2780 120 {lab=q_p}
N 2780 120 2780 170 {lab=q_p}
N 2820 100 2820 120 {lab=q_n}
N 2820 120 2820 140 {lab=q_n}
N 2820 70 2840 70 {lab=vdd}
N 2840 40 2840 70 {lab=vdd}
N 2820 40 2840 40 {lab=vdd}
N 2820 170 2840 170 {lab=vss}
N 2840 170 2840 200 {lab=vss}
N 2820 200 2840 200 {lab=vss}
N 1720 120 1820 120 {lab=q_p}
N 2120 120 2220 120 {lab=q_n}
N 2580 120 2660 120 {lab=q_p}
N 2660 120 2780 120 {lab=q_p}
N 2820 120 2880 120 {lab=q_n}
N 2880 120 2880 290 {lab=q_n}
N 2480 290 2710 290 {lab=q_n}
N 2710 290 2880 290 {lab=q_n}
N 2480 120 2480 290 {lab=q_n}
N 2480 120 2540 120 {lab=q_n}
C {lab_pin.sym} 20 -30 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 160 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 40 0 0 {name=l5 sig_type=std_logic lab=mpa}
C {lab_wire.sym} 20 200 0 0 {name=l6 sig_type=std_logic lab=mna}
C {lab_pin.sym} -20 80 0 0 {name=l7 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} -20 160 0 0 {name=l8 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -120 120 0 0 {name=l9 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 420 -30 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 270 3 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 80 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 160 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 40 0 0 {name=l14 sig_type=std_logic lab=mpb}
C {lab_wire.sym} 420 200 0 0 {name=l15 sig_type=std_logic lab=mnb}
C {lab_pin.sym} 380 80 0 0 {name=l16 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 380 160 0 0 {name=l17 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 280 120 0 0 {name=l18 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 880 40 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 3 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 40 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 200 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 960 120 0 0 {name=l23 sig_type=std_logic lab=qq_p}
C {lab_wire.sym} 1010 290 0 0 {name=l24 sig_type=std_logic lab=qq_n}
C {lab_pin.sym} 1720 -30 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 270 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 80 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 160 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 40 0 0 {name=l29 sig_type=std_logic lab=spa}
C {lab_wire.sym} 1720 200 0 0 {name=l30 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1680 80 0 0 {name=l31 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1680 160 0 0 {name=l32 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1580 120 0 0 {name=l33 sig_type=std_logic lab=qq_n}
C {lab_pin.sym} 2120 -30 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 270 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 80 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 160 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2120 40 0 0 {name=l38 sig_type=std_logic lab=spb}
C {lab_wire.sym} 2120 200 0 0 {name=l39 sig_type=std_logic lab=snb}
C {lab_pin.sym} 2080 80 0 0 {name=l40 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2080 160 0 0 {name=l41 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1980 120 0 0 {name=l42 sig_type=std_logic lab=qq_p}
C {lab_pin.sym} 2580 40 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 200 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 40 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 200 3 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2660 120 0 0 {name=l47 sig_type=std_logic lab=q_p}
C {lab_wire.sym} 2710 290 0 0 {name=l48 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 0 590 1 0 {name=l49 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 0 650 3 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 590 1 0 {name=l51 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 260 650 3 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 590 1 0 {name=l53 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 520 650 3 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 590 1 0 {name=l55 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 780 650 3 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 590 1 0 {name=l57 sig_type=std_logic lab=qq_p}
C {lab_pin.sym} 1040 650 3 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 590 1 0 {name=l59 sig_type=std_logic lab=qq_n}
C {lab_pin.sym} 1300 650 3 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 590 1 0 {name=l61 sig_type=std_logic lab=mpa}
C {lab_pin.sym} 1560 650 3 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 790 1 0 {name=l63 sig_type=std_logic lab=mna}
C {lab_pin.sym} 0 850 3 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 790 1 0 {name=l65 sig_type=std_logic lab=mpb}
C {lab_pin.sym} 260 850 3 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 790 1 0 {name=l67 sig_type=std_logic lab=mnb}
C {lab_pin.sym} 520 850 3 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 790 1 0 {name=l69 sig_type=std_logic lab=spa}
C {lab_pin.sym} 780 850 3 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 790 1 0 {name=l71 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1040 850 3 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 790 1 0 {name=l73 sig_type=std_logic lab=spb}
C {lab_pin.sym} 1300 850 3 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 790 1 0 {name=l75 sig_type=std_logic lab=snb}
C {lab_pin.sym} 1560 850 3 0 {name=l76 sig_type=std_logic lab=vss}
