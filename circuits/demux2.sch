v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux2: 1:2 demultiplexer of static CMOS latches; q0 and q1 change together just after each rising edge of ck_p
Topology: five latches, each a clocked inverter (vdd - data PMOS - clock PMOS - x - clock NMOS - data NMOS - vss) into an
inverter, with a clocked inverter from the inverter's output back to x as the keeper (on in the opposite clock phase).
  q0 path: A (din to xa, fa = not xa; transparent while ck_p is high) holds din from the falling edge of ck_p; B (fa to xb,
  fb; transparent while ck_p is low) passes it on; C (fb to xc, q0; transparent while ck_p is high) moves it to q0 at the rising edge.
  q1 path: D (din to xd, ra; transparent while ck_p is low) holds din from the rising edge; E (ra to xe, q1; transparent while
  ck_p is high) moves it to q1 at the same rising edge.
So q1 takes din at the rising edge of ck_p, q0 the bit at the falling edge before it, and both change just after the rising edge,
each through one latch (C or E). No bias, no static current.
Sizes (fins):
  Input clocked inverters of A and D, PMOS 3 / NMOS 2: the sampling stages, the only devices on din (din is driven through a
  dfe_sel transmission gate); output inverters of C and E 2 / 2: q0/q1 drive the route to the logic; every other device 1 fin,
  the smallest: inner latches and keepers drive only each other's 1-fin gates.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss.
} -300 -760 0 0 0.3 0.3 {}
T {Wire loads (one on every net but vdd and vss)} -20 1280 0 0 0.4 0.4 {}
T {Latch A: din to xa, fa (transparent while ck_p is high)} -120 -170 0 0 0.4 0.4 {}
T {Latch B: fa to xb, fb (transparent while ck_p is low)} 680 -170 0 0 0.4 0.4 {}
T {Latch C: fb to xc, q0 (transparent while ck_p is high)} 1480 -170 0 0 0.4 0.4 {}
T {Latch D: din to xd, ra (transparent while ck_p is low)} -120 530 0 0 0.4 0.4 {}
T {Latch E: ra to xe, q1 (transparent while ck_p is high)} 680 530 0 0 0.4 0.4 {}
C {ipin.sym} -300 420 0 0 {name=p1 lab=din}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=ck_p}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ck_n}
C {opin.sym} 1870 -60 0 0 {name=p4 lab=q0}
C {opin.sym} 1070 640 0 0 {name=p5 lab=q1}
C {iopin.sym} -300 -220 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 1 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 0 2 1 {name=NPA1 model=pmos_lvt l=20n nfin=3}
C {asap7_pfet.sym} 0 80 2 1 {name=NPA2 model=pmos_lvt l=20n nfin=3}
C {asap7_nfet.sym} 0 160 0 0 {name=NNA2 model=nmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 0 240 0 0 {name=NNA1 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 200 70 2 1 {name=NPA3 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 200 170 0 0 {name=NNA3 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 400 0 2 1 {name=NPA4 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 400 80 2 1 {name=NPA5 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 400 160 0 0 {name=NNA5 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 400 240 0 0 {name=NNA4 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 800 0 2 1 {name=NPB1 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 800 80 2 1 {name=NPB2 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 800 160 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 800 240 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1000 70 2 1 {name=NPB3 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1000 170 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1200 0 2 1 {name=NPB4 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1200 80 2 1 {name=NPB5 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1200 160 0 0 {name=NNB5 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1200 240 0 0 {name=NNB4 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1600 0 2 1 {name=NPC1 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1600 80 2 1 {name=NPC2 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1600 160 0 0 {name=NNC2 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1600 240 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1800 70 2 1 {name=NPC3 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 1800 170 0 0 {name=NNC3 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 2000 0 2 1 {name=NPC4 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 2000 80 2 1 {name=NPC5 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2000 160 0 0 {name=NNC5 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 2000 240 0 0 {name=NNC4 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 0 700 2 1 {name=NPD1 model=pmos_lvt l=20n nfin=3}
C {asap7_pfet.sym} 0 780 2 1 {name=NPD2 model=pmos_lvt l=20n nfin=3}
C {asap7_nfet.sym} 0 860 0 0 {name=NND2 model=nmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 0 940 0 0 {name=NND1 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 200 770 2 1 {name=NPD3 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 200 870 0 0 {name=NND3 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 400 700 2 1 {name=NPD4 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 400 780 2 1 {name=NPD5 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 400 860 0 0 {name=NND5 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 400 940 0 0 {name=NND4 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 800 700 2 1 {name=NPE1 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 800 780 2 1 {name=NPE2 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 800 860 0 0 {name=NNE2 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 800 940 0 0 {name=NNE1 model=nmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1000 770 2 1 {name=NPE3 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 1000 870 0 0 {name=NNE3 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 1200 700 2 1 {name=NPE4 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1200 780 2 1 {name=NPE5 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1200 860 0 0 {name=NNE5 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1200 940 0 0 {name=NNE4 model=nmos_lvt l=20n nfin=1}
C {capa.sym} 0 1400 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 160 1400 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 320 1400 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 480 1400 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 640 1400 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1400 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 960 1400 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1120 1400 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1280 1400 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1440 1400 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1600 1400 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 0 1600 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 160 1600 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 320 1600 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 480 1600 0 0 {name=C15 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 640 1600 0 0 {name=C16 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1600 0 0 {name=C17 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 960 1600 0 0 {name=C18 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1120 1600 0 0 {name=C19 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1280 1600 0 0 {name=C20 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1440 1600 0 0 {name=C21 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1600 1600 0 0 {name=C22 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 0 1800 0 0 {name=C23 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 160 1800 0 0 {name=C24 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 320 1800 0 0 {name=C25 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 480 1800 0 0 {name=C26 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 640 1800 0 0 {name=C27 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1800 0 0 {name=C28 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 960 1800 0 0 {name=C29 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1120 1800 0 0 {name=C30 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1280 1800 0 0 {name=C31 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1440 1800 0 0 {name=C32 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1600 1800 0 0 {name=C33 m=1 value="'cw_local*wscale*cscale'"}
N 20 0 40 0 {lab=vdd}
N 40 -30 40 0 {lab=vdd}
N 20 -30 40 -30 {lab=vdd}
N 20 240 40 240 {lab=vss}
N 40 240 40 270 {lab=vss}
N 20 270 40 270 {lab=vss}
N 20 80 40 80 {lab=vdd}
N 20 160 40 160 {lab=vss}
N 20 30 20 40 {lab=pia}
N 20 40 20 50 {lab=pia}
N 20 190 20 200 {lab=nia}
N 20 200 20 210 {lab=nia}
N 20 110 20 120 {lab=xa}
N 20 120 20 130 {lab=xa}
N -80 0 -20 0 {lab=din}
N -80 0 -80 120 {lab=din}
N -80 120 -80 240 {lab=din}
N -80 240 -20 240 {lab=din}
N 180 70 180 120 {lab=xa}
N 180 120 180 170 {lab=xa}
N 220 100 220 120 {lab=fa}
N 220 120 220 140 {lab=fa}
N 220 70 240 70 {lab=vdd}
N 240 40 240 70 {lab=vdd}
N 220 40 240 40 {lab=vdd}
N 220 170 240 170 {lab=vss}
N 240 170 240 200 {lab=vss}
N 220 200 240 200 {lab=vss}
N 20 120 60 120 {lab=xa}
N 60 120 100 120 {lab=xa}
N 100 120 180 120 {lab=xa}
N 420 0 440 0 {lab=vdd}
N 440 -30 440 0 {lab=vdd}
N 420 -30 440 -30 {lab=vdd}
N 420 240 440 240 {lab=vss}
N 440 240 440 270 {lab=vss}
N 420 270 440 270 {lab=vss}
N 420 80 440 80 {lab=vdd}
N 420 160 440 160 {lab=vss}
N 420 30 420 40 {lab=pfa}
N 420 40 420 50 {lab=pfa}
N 420 190 420 200 {lab=nfa}
N 420 200 420 210 {lab=nfa}
N 420 110 420 120 {lab=xa}
N 420 120 420 130 {lab=xa}
N 320 0 380 0 {lab=fa}
N 320 0 320 120 {lab=fa}
N 320 120 320 240 {lab=fa}
N 320 240 380 240 {lab=fa}
N 220 120 270 120 {lab=fa}
N 270 120 320 120 {lab=fa}
N 420 120 520 120 {lab=xa}
N 520 120 520 380 {lab=xa}
N 100 380 300 380 {lab=xa}
N 300 380 520 380 {lab=xa}
N 100 120 100 380 {lab=xa}
N 270 -60 270 120 {lab=fa}
N 820 0 840 0 {lab=vdd}
N 840 -30 840 0 {lab=vdd}
N 820 -30 840 -30 {lab=vdd}
N 820 240 840 240 {lab=vss}
N 840 240 840 270 {lab=vss}
N 820 270 840 270 {lab=vss}
N 820 80 840 80 {lab=vdd}
N 820 160 840 160 {lab=vss}
N 820 30 820 40 {lab=pib}
N 820 40 820 50 {lab=pib}
N 820 190 820 200 {lab=nib}
N 820 200 820 210 {lab=nib}
N 820 110 820 120 {lab=xb}
N 820 120 820 130 {lab=xb}
N 720 0 780 0 {lab=fa}
N 720 0 720 120 {lab=fa}
N 720 120 720 240 {lab=fa}
N 720 240 780 240 {lab=fa}
N 680 120 720 120 {lab=fa}
N 980 70 980 120 {lab=xb}
N 980 120 980 170 {lab=xb}
N 1020 100 1020 120 {lab=fb}
N 1020 120 1020 140 {lab=fb}
N 1020 70 1040 70 {lab=vdd}
N 1040 40 1040 70 {lab=vdd}
N 1020 40 1040 40 {lab=vdd}
N 1020 170 1040 170 {lab=vss}
N 1040 170 1040 200 {lab=vss}
N 1020 200 1040 200 {lab=vss}
N 820 120 860 120 {lab=xb}
N 860 120 900 120 {lab=xb}
N 900 120 980 120 {lab=xb}
N 1220 0 1240 0 {lab=vdd}
N 1240 -30 1240 0 {lab=vdd}
N 1220 -30 1240 -30 {lab=vdd}
N 1220 240 1240 240 {lab=vss}
N 1240 240 1240 270 {lab=vss}
N 1220 270 1240 270 {lab=vss}
N 1220 80 1240 80 {lab=vdd}
N 1220 160 1240 160 {lab=vss}
N 1220 30 1220 40 {lab=pfb}
N 1220 40 1220 50 {lab=pfb}
N 1220 190 1220 200 {lab=nfb}
N 1220 200 1220 210 {lab=nfb}
N 1220 110 1220 120 {lab=xb}
N 1220 120 1220 130 {lab=xb}
N 1120 0 1180 0 {lab=fb}
N 1120 0 1120 120 {lab=fb}
N 1120 120 1120 240 {lab=fb}
N 1120 240 1180 240 {lab=fb}
N 1020 120 1070 120 {lab=fb}
N 1070 120 1120 120 {lab=fb}
N 1220 120 1320 120 {lab=xb}
N 1320 120 1320 380 {lab=xb}
N 900 380 1100 380 {lab=xb}
N 1100 380 1320 380 {lab=xb}
N 900 120 900 380 {lab=xb}
N 1070 -60 1070 120 {lab=fb}
N 1620 0 1640 0 {lab=vdd}
N 1640 -30 1640 0 {lab=vdd}
N 1620 -30 1640 -30 {lab=vdd}
N 1620 240 1640 240 {lab=vss}
N 1640 240 1640 270 {lab=vss}
N 1620 270 1640 270 {lab=vss}
N 1620 80 1640 80 {lab=vdd}
N 1620 160 1640 160 {lab=vss}
N 1620 30 1620 40 {lab=pic}
N 1620 40 1620 50 {lab=pic}
N 1620 190 1620 200 {lab=nic}
N 1620 200 1620 210 {lab=nic}
N 1620 110 1620 120 {lab=xc}
N 1620 120 1620 130 {lab=xc}
N 1520 0 1580 0 {lab=fb}
N 1520 0 1520 120 {lab=fb}
N 1520 120 1520 240 {lab=fb}
N 1520 240 1580 240 {lab=fb}
N 1480 120 1520 120 {lab=fb}
N 1780 70 1780 120 {lab=xc}
N 1780 120 1780 170 {lab=xc}
N 1820 100 1820 120 {lab=q0}
N 1820 120 1820 140 {lab=q0}
N 1820 70 1840 70 {lab=vdd}
N 1840 40 1840 70 {lab=vdd}
N 1820 40 1840 40 {lab=vdd}
N 1820 170 1840 170 {lab=vss}
N 1840 170 1840 200 {lab=vss}
N 1820 200 1840 200 {lab=vss}
N 1620 120 1660 120 {lab=xc}
N 1660 120 1700 120 {lab=xc}
N 1700 120 1780 120 {lab=xc}
N 2020 0 2040 0 {lab=vdd}
N 2040 -30 2040 0 {lab=vdd}
N 2020 -30 2040 -30 {lab=vdd}
N 2020 240 2040 240 {lab=vss}
N 2040 240 2040 270 {lab=vss}
N 2020 270 2040 270 {lab=vss}
N 2020 80 2040 80 {lab=vdd}
N 2020 160 2040 160 {lab=vss}
N 2020 30 2020 40 {lab=pfc}
N 2020 40 2020 50 {lab=pfc}
N 2020 190 2020 200 {lab=nfc}
N 2020 200 2020 210 {lab=nfc}
N 2020 110 2020 120 {lab=xc}
N 2020 120 2020 130 {lab=xc}
N 1920 0 1980 0 {lab=q0}
N 1920 0 1920 120 {lab=q0}
N 1920 120 1920 240 {lab=q0}
N 1920 240 1980 240 {lab=q0}
N 1820 120 1870 120 {lab=q0}
N 1870 120 1920 120 {lab=q0}
N 2020 120 2120 120 {lab=xc}
N 2120 120 2120 380 {lab=xc}
N 1700 380 1900 380 {lab=xc}
N 1900 380 2120 380 {lab=xc}
N 1700 120 1700 380 {lab=xc}
N 1870 -60 1870 120 {lab=q0}
N 20 700 40 700 {lab=vdd}
N 40 670 40 700 {lab=vdd}
N 20 670 40 670 {lab=vdd}
N 20 940 40 940 {lab=vss}
N 40 940 40 970 {lab=vss}
N 20 970 40 970 {lab=vss}
N 20 780 40 780 {lab=vdd}
N 20 860 40 860 {lab=vss}
N 20 730 20 740 {lab=pid}
N 20 740 20 750 {lab=pid}
N 20 890 20 900 {lab=nid}
N 20 900 20 910 {lab=nid}
N 20 810 20 820 {lab=xd}
N 20 820 20 830 {lab=xd}
N -80 700 -20 700 {lab=din}
N -80 700 -80 820 {lab=din}
N -80 820 -80 940 {lab=din}
N -80 940 -20 940 {lab=din}
N 180 770 180 820 {lab=xd}
N 180 820 180 870 {lab=xd}
N 220 800 220 820 {lab=ra}
N 220 820 220 840 {lab=ra}
N 220 770 240 770 {lab=vdd}
N 240 740 240 770 {lab=vdd}
N 220 740 240 740 {lab=vdd}
N 220 870 240 870 {lab=vss}
N 240 870 240 900 {lab=vss}
N 220 900 240 900 {lab=vss}
N 20 820 60 820 {lab=xd}
N 60 820 100 820 {lab=xd}
N 100 820 180 820 {lab=xd}
N 420 700 440 700 {lab=vdd}
N 440 670 440 700 {lab=vdd}
N 420 670 440 670 {lab=vdd}
N 420 940 440 940 {lab=vss}
N 440 940 440 970 {lab=vss}
N 420 970 440 970 {lab=vss}
N 420 780 440 780 {lab=vdd}
N 420 860 440 860 {lab=vss}
N 420 730 420 740 {lab=pfd}
N 420 740 420 750 {lab=pfd}
N 420 890 420 900 {lab=nfd}
N 420 900 420 910 {lab=nfd}
N 420 810 420 820 {lab=xd}
N 420 820 420 830 {lab=xd}
N 320 700 380 700 {lab=ra}
N 320 700 320 820 {lab=ra}
N 320 820 320 940 {lab=ra}
N 320 940 380 940 {lab=ra}
N 220 820 270 820 {lab=ra}
N 270 820 320 820 {lab=ra}
N 420 820 520 820 {lab=xd}
N 520 820 520 1080 {lab=xd}
N 100 1080 300 1080 {lab=xd}
N 300 1080 520 1080 {lab=xd}
N 100 820 100 1080 {lab=xd}
N 270 640 270 820 {lab=ra}
N 820 700 840 700 {lab=vdd}
N 840 670 840 700 {lab=vdd}
N 820 670 840 670 {lab=vdd}
N 820 940 840 940 {lab=vss}
N 840 940 840 970 {lab=vss}
N 820 970 840 970 {lab=vss}
N 820 780 840 780 {lab=vdd}
N 820 860 840 860 {lab=vss}
N 820 730 820 740 {lab=pie}
N 820 740 820 750 {lab=pie}
N 820 890 820 900 {lab=nie}
N 820 900 820 910 {lab=nie}
N 820 810 820 820 {lab=xe}
N 820 820 820 830 {lab=xe}
N 720 700 780 700 {lab=ra}
N 720 700 720 820 {lab=ra}
N 720 820 720 940 {lab=ra}
N 720 940 780 940 {lab=ra}
N 680 820 720 820 {lab=ra}
N 980 770 980 820 {lab=xe}
N 980 820 980 870 {lab=xe}
N 1020 800 1020 820 {lab=q1}
N 1020 820 1020 840 {lab=q1}
N 1020 770 1040 770 {lab=vdd}
N 1040 740 1040 770 {lab=vdd}
N 1020 740 1040 740 {lab=vdd}
N 1020 870 1040 870 {lab=vss}
N 1040 870 1040 900 {lab=vss}
N 1020 900 1040 900 {lab=vss}
N 820 820 860 820 {lab=xe}
N 860 820 900 820 {lab=xe}
N 900 820 980 820 {lab=xe}
N 1220 700 1240 700 {lab=vdd}
N 1240 670 1240 700 {lab=vdd}
N 1220 670 1240 670 {lab=vdd}
N 1220 940 1240 940 {lab=vss}
N 1240 940 1240 970 {lab=vss}
N 1220 970 1240 970 {lab=vss}
N 1220 780 1240 780 {lab=vdd}
N 1220 860 1240 860 {lab=vss}
N 1220 730 1220 740 {lab=pfe}
N 1220 740 1220 750 {lab=pfe}
N 1220 890 1220 900 {lab=nfe}
N 1220 900 1220 910 {lab=nfe}
N 1220 810 1220 820 {lab=xe}
N 1220 820 1220 830 {lab=xe}
N 1120 700 1180 700 {lab=q1}
N 1120 700 1120 820 {lab=q1}
N 1120 820 1120 940 {lab=q1}
N 1120 940 1180 940 {lab=q1}
N 1020 820 1070 820 {lab=q1}
N 1070 820 1120 820 {lab=q1}
N 1220 820 1320 820 {lab=xe}
N 1320 820 1320 1080 {lab=xe}
N 900 1080 1100 1080 {lab=xe}
N 1100 1080 1320 1080 {lab=xe}
N 900 820 900 1080 {lab=xe}
N 1070 640 1070 820 {lab=q1}
N -200 120 -80 120 {lab=din}
N -200 820 -80 820 {lab=din}
N -200 120 -200 420 {lab=din}
N -200 420 -200 820 {lab=din}
N -300 420 -200 420 {lab=din}
C {lab_pin.sym} 20 -30 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 80 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 160 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 40 0 0 {name=l5 sig_type=std_logic lab=pia}
C {lab_wire.sym} 20 200 0 0 {name=l6 sig_type=std_logic lab=nia}
C {lab_pin.sym} -20 80 0 0 {name=l7 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -20 160 0 0 {name=l8 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 220 40 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 120 0 0 {name=l11 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 -30 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 270 3 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 80 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 160 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 40 0 0 {name=l16 sig_type=std_logic lab=pfa}
C {lab_wire.sym} 420 200 0 0 {name=l17 sig_type=std_logic lab=nfa}
C {lab_pin.sym} 380 80 0 0 {name=l18 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 380 160 0 0 {name=l19 sig_type=std_logic lab=ck_n}
C {lab_wire.sym} 300 380 0 0 {name=l20 sig_type=std_logic lab=xa}
C {lab_pin.sym} 270 -60 1 0 {name=l21 sig_type=std_logic lab=fa}
C {lab_pin.sym} 820 -30 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 270 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 80 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 160 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 820 40 0 0 {name=l26 sig_type=std_logic lab=pib}
C {lab_wire.sym} 820 200 0 0 {name=l27 sig_type=std_logic lab=nib}
C {lab_pin.sym} 780 80 0 0 {name=l28 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 780 160 0 0 {name=l29 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 680 120 0 0 {name=l30 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 40 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 3 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 120 0 0 {name=l33 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 -30 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 270 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 80 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 160 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 40 0 0 {name=l38 sig_type=std_logic lab=pfb}
C {lab_wire.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=nfb}
C {lab_pin.sym} 1180 80 0 0 {name=l40 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1180 160 0 0 {name=l41 sig_type=std_logic lab=ck_p}
C {lab_wire.sym} 1100 380 0 0 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1070 -60 1 0 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1620 -30 1 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 270 3 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 80 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 160 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1620 40 0 0 {name=l48 sig_type=std_logic lab=pic}
C {lab_wire.sym} 1620 200 0 0 {name=l49 sig_type=std_logic lab=nic}
C {lab_pin.sym} 1580 80 0 0 {name=l50 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1580 160 0 0 {name=l51 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1480 120 0 0 {name=l52 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 40 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 3 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1660 120 0 0 {name=l55 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2020 -30 1 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 270 3 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 80 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 160 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2020 40 0 0 {name=l60 sig_type=std_logic lab=pfc}
C {lab_wire.sym} 2020 200 0 0 {name=l61 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1980 80 0 0 {name=l62 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1980 160 0 0 {name=l63 sig_type=std_logic lab=ck_n}
C {lab_wire.sym} 1900 380 0 0 {name=l64 sig_type=std_logic lab=xc}
C {lab_pin.sym} 20 670 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 970 3 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 780 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 860 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 740 0 0 {name=l69 sig_type=std_logic lab=pid}
C {lab_wire.sym} 20 900 0 0 {name=l70 sig_type=std_logic lab=nid}
C {lab_pin.sym} -20 780 0 0 {name=l71 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} -20 860 0 0 {name=l72 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 220 740 1 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 3 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 820 0 0 {name=l75 sig_type=std_logic lab=xd}
C {lab_pin.sym} 420 670 1 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 970 3 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 860 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 740 0 0 {name=l80 sig_type=std_logic lab=pfd}
C {lab_wire.sym} 420 900 0 0 {name=l81 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 380 780 0 0 {name=l82 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 380 860 0 0 {name=l83 sig_type=std_logic lab=ck_p}
C {lab_wire.sym} 300 1080 0 0 {name=l84 sig_type=std_logic lab=xd}
C {lab_pin.sym} 270 640 1 0 {name=l85 sig_type=std_logic lab=ra}
C {lab_pin.sym} 820 670 1 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 970 3 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 780 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 860 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} 820 740 0 0 {name=l90 sig_type=std_logic lab=pie}
C {lab_wire.sym} 820 900 0 0 {name=l91 sig_type=std_logic lab=nie}
C {lab_pin.sym} 780 780 0 0 {name=l92 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 780 860 0 0 {name=l93 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 680 820 0 0 {name=l94 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1020 740 1 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 900 3 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 820 0 0 {name=l97 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1220 670 1 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 970 3 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 780 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 860 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 740 0 0 {name=l102 sig_type=std_logic lab=pfe}
C {lab_wire.sym} 1220 900 0 0 {name=l103 sig_type=std_logic lab=nfe}
C {lab_pin.sym} 1180 780 0 0 {name=l104 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1180 860 0 0 {name=l105 sig_type=std_logic lab=ck_n}
C {lab_wire.sym} 1100 1080 0 0 {name=l106 sig_type=std_logic lab=xe}
C {lab_pin.sym} 0 1370 1 0 {name=l107 sig_type=std_logic lab=din}
C {lab_pin.sym} 0 1430 3 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1370 1 0 {name=l109 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 160 1430 3 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1370 1 0 {name=l111 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 320 1430 3 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1370 1 0 {name=l113 sig_type=std_logic lab=q0}
C {lab_pin.sym} 480 1430 3 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1370 1 0 {name=l115 sig_type=std_logic lab=q1}
C {lab_pin.sym} 640 1430 3 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1370 1 0 {name=l117 sig_type=std_logic lab=fa}
C {lab_pin.sym} 800 1430 3 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1370 1 0 {name=l119 sig_type=std_logic lab=fb}
C {lab_pin.sym} 960 1430 3 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1370 1 0 {name=l121 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1120 1430 3 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1370 1 0 {name=l123 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 1430 3 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1370 1 0 {name=l125 sig_type=std_logic lab=pia}
C {lab_pin.sym} 1440 1430 3 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1370 1 0 {name=l127 sig_type=std_logic lab=nia}
C {lab_pin.sym} 1600 1430 3 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1570 1 0 {name=l129 sig_type=std_logic lab=pfa}
C {lab_pin.sym} 0 1630 3 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1570 1 0 {name=l131 sig_type=std_logic lab=nfa}
C {lab_pin.sym} 160 1630 3 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1570 1 0 {name=l133 sig_type=std_logic lab=xb}
C {lab_pin.sym} 320 1630 3 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1570 1 0 {name=l135 sig_type=std_logic lab=pib}
C {lab_pin.sym} 480 1630 3 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1570 1 0 {name=l137 sig_type=std_logic lab=nib}
C {lab_pin.sym} 640 1630 3 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1570 1 0 {name=l139 sig_type=std_logic lab=pfb}
C {lab_pin.sym} 800 1630 3 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1570 1 0 {name=l141 sig_type=std_logic lab=nfb}
C {lab_pin.sym} 960 1630 3 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1570 1 0 {name=l143 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1120 1630 3 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1570 1 0 {name=l145 sig_type=std_logic lab=pic}
C {lab_pin.sym} 1280 1630 3 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1570 1 0 {name=l147 sig_type=std_logic lab=nic}
C {lab_pin.sym} 1440 1630 3 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1570 1 0 {name=l149 sig_type=std_logic lab=pfc}
C {lab_pin.sym} 1600 1630 3 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1770 1 0 {name=l151 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 0 1830 3 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1770 1 0 {name=l153 sig_type=std_logic lab=xd}
C {lab_pin.sym} 160 1830 3 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1770 1 0 {name=l155 sig_type=std_logic lab=pid}
C {lab_pin.sym} 320 1830 3 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1770 1 0 {name=l157 sig_type=std_logic lab=nid}
C {lab_pin.sym} 480 1830 3 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1770 1 0 {name=l159 sig_type=std_logic lab=pfd}
C {lab_pin.sym} 640 1830 3 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1770 1 0 {name=l161 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 800 1830 3 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1770 1 0 {name=l163 sig_type=std_logic lab=xe}
C {lab_pin.sym} 960 1830 3 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1770 1 0 {name=l165 sig_type=std_logic lab=pie}
C {lab_pin.sym} 1120 1830 3 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1770 1 0 {name=l167 sig_type=std_logic lab=nie}
C {lab_pin.sym} 1280 1830 3 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1770 1 0 {name=l169 sig_type=std_logic lab=pfe}
C {lab_pin.sym} 1440 1830 3 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1770 1 0 {name=l171 sig_type=std_logic lab=nfe}
C {lab_pin.sym} 1600 1830 3 0 {name=l172 sig_type=std_logic lab=vss}
