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
} -200 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=din}
C {lab_pin.sym} -200 -300 0 0 {name=l1 lab=din}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=ck_p}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=ck_p}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=ck_n}
C {lab_pin.sym} -200 -240 0 0 {name=l3 lab=ck_n}
C {opin.sym} -200 -210 0 0 {name=p4 lab=q0}
C {lab_pin.sym} -200 -210 0 0 {name=l4 lab=q0}
C {opin.sym} -200 -180 0 0 {name=p5 lab=q1}
C {lab_pin.sym} -200 -180 0 0 {name=l5 lab=q1}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} -200 -150 0 0 {name=l6 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -200 -120 0 0 {name=l7 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=pia}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=din}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
C {asap7_pfet.sym} 200 0 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=xa}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ck_n}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=pia}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {asap7_nfet.sym} 400 0 0 0 {name=NNA2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=xa}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=ck_p}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=nia}
C {lab_pin.sym} 420 0 0 0 {name=l19 lab=vss}
C {asap7_nfet.sym} 600 0 0 0 {name=NNA1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=nia}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=din}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l23 lab=vss}
C {asap7_pfet.sym} 800 0 0 0 {name=NPA3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l24 lab=fa}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l27 lab=vdd}
C {asap7_nfet.sym} 1000 0 0 0 {name=NNA3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l28 lab=fa}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=xa}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l31 lab=vss}
C {asap7_pfet.sym} 1200 0 0 0 {name=NPA4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l32 lab=pfa}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=fa}
C {lab_pin.sym} 1220 30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l35 lab=vdd}
C {asap7_pfet.sym} 1400 0 0 0 {name=NPA5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l36 lab=xa}
C {lab_pin.sym} 1380 0 0 0 {name=l37 lab=ck_p}
C {lab_pin.sym} 1420 30 0 0 {name=l38 lab=pfa}
C {lab_pin.sym} 1420 0 0 0 {name=l39 lab=vdd}
C {asap7_nfet.sym} 0 200 0 0 {name=NNA5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l40 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=ck_n}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=nfa}
C {lab_pin.sym} 20 200 0 0 {name=l43 lab=vss}
C {asap7_nfet.sym} 200 200 0 0 {name=NNA4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l44 lab=nfa}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=fa}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l47 lab=vss}
C {asap7_pfet.sym} 400 200 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l48 lab=pib}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=fa}
C {lab_pin.sym} 420 230 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l51 lab=vdd}
C {asap7_pfet.sym} 600 200 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l52 lab=xb}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=ck_p}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=pib}
C {lab_pin.sym} 620 200 0 0 {name=l55 lab=vdd}
C {asap7_nfet.sym} 800 200 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l56 lab=xb}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=ck_n}
C {lab_pin.sym} 820 230 0 0 {name=l58 lab=nib}
C {lab_pin.sym} 820 200 0 0 {name=l59 lab=vss}
C {asap7_nfet.sym} 1000 200 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l60 lab=nib}
C {lab_pin.sym} 980 200 0 0 {name=l61 lab=fa}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l63 lab=vss}
C {asap7_pfet.sym} 1200 200 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l64 lab=fb}
C {lab_pin.sym} 1180 200 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l67 lab=vdd}
C {asap7_nfet.sym} 1400 200 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l68 lab=fb}
C {lab_pin.sym} 1380 200 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l71 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=NPB4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l72 lab=pfb}
C {lab_pin.sym} -20 400 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 20 430 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l75 lab=vdd}
C {asap7_pfet.sym} 200 400 0 0 {name=NPB5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l76 lab=xb}
C {lab_pin.sym} 180 400 0 0 {name=l77 lab=ck_n}
C {lab_pin.sym} 220 430 0 0 {name=l78 lab=pfb}
C {lab_pin.sym} 220 400 0 0 {name=l79 lab=vdd}
C {asap7_nfet.sym} 400 400 0 0 {name=NNB5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l80 lab=xb}
C {lab_pin.sym} 380 400 0 0 {name=l81 lab=ck_p}
C {lab_pin.sym} 420 430 0 0 {name=l82 lab=nfb}
C {lab_pin.sym} 420 400 0 0 {name=l83 lab=vss}
C {asap7_nfet.sym} 600 400 0 0 {name=NNB4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l84 lab=nfb}
C {lab_pin.sym} 580 400 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 620 430 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l87 lab=vss}
C {asap7_pfet.sym} 800 400 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l88 lab=pic}
C {lab_pin.sym} 780 400 0 0 {name=l89 lab=fb}
C {lab_pin.sym} 820 430 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l91 lab=vdd}
C {asap7_pfet.sym} 1000 400 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l92 lab=xc}
C {lab_pin.sym} 980 400 0 0 {name=l93 lab=ck_n}
C {lab_pin.sym} 1020 430 0 0 {name=l94 lab=pic}
C {lab_pin.sym} 1020 400 0 0 {name=l95 lab=vdd}
C {asap7_nfet.sym} 1200 400 0 0 {name=NNC2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l96 lab=xc}
C {lab_pin.sym} 1180 400 0 0 {name=l97 lab=ck_p}
C {lab_pin.sym} 1220 430 0 0 {name=l98 lab=nic}
C {lab_pin.sym} 1220 400 0 0 {name=l99 lab=vss}
C {asap7_nfet.sym} 1400 400 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l100 lab=nic}
C {lab_pin.sym} 1380 400 0 0 {name=l101 lab=fb}
C {lab_pin.sym} 1420 430 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l103 lab=vss}
C {asap7_pfet.sym} 0 600 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l104 lab=q0}
C {lab_pin.sym} -20 600 0 0 {name=l105 lab=xc}
C {lab_pin.sym} 20 630 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l107 lab=vdd}
C {asap7_nfet.sym} 200 600 0 0 {name=NNC3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l108 lab=q0}
C {lab_pin.sym} 180 600 0 0 {name=l109 lab=xc}
C {lab_pin.sym} 220 630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l111 lab=vss}
C {asap7_pfet.sym} 400 600 0 0 {name=NPC4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l112 lab=pfc}
C {lab_pin.sym} 380 600 0 0 {name=l113 lab=q0}
C {lab_pin.sym} 420 630 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l115 lab=vdd}
C {asap7_pfet.sym} 600 600 0 0 {name=NPC5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l116 lab=xc}
C {lab_pin.sym} 580 600 0 0 {name=l117 lab=ck_p}
C {lab_pin.sym} 620 630 0 0 {name=l118 lab=pfc}
C {lab_pin.sym} 620 600 0 0 {name=l119 lab=vdd}
C {asap7_nfet.sym} 800 600 0 0 {name=NNC5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 570 0 0 {name=l120 lab=xc}
C {lab_pin.sym} 780 600 0 0 {name=l121 lab=ck_n}
C {lab_pin.sym} 820 630 0 0 {name=l122 lab=nfc}
C {lab_pin.sym} 820 600 0 0 {name=l123 lab=vss}
C {asap7_nfet.sym} 1000 600 0 0 {name=NNC4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l124 lab=nfc}
C {lab_pin.sym} 980 600 0 0 {name=l125 lab=q0}
C {lab_pin.sym} 1020 630 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l127 lab=vss}
C {asap7_pfet.sym} 1200 600 0 0 {name=NPD1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l128 lab=pid}
C {lab_pin.sym} 1180 600 0 0 {name=l129 lab=din}
C {lab_pin.sym} 1220 630 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l131 lab=vdd}
C {asap7_pfet.sym} 1400 600 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 570 0 0 {name=l132 lab=xd}
C {lab_pin.sym} 1380 600 0 0 {name=l133 lab=ck_p}
C {lab_pin.sym} 1420 630 0 0 {name=l134 lab=pid}
C {lab_pin.sym} 1420 600 0 0 {name=l135 lab=vdd}
C {asap7_nfet.sym} 0 800 0 0 {name=NND2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l136 lab=xd}
C {lab_pin.sym} -20 800 0 0 {name=l137 lab=ck_n}
C {lab_pin.sym} 20 830 0 0 {name=l138 lab=nid}
C {lab_pin.sym} 20 800 0 0 {name=l139 lab=vss}
C {asap7_nfet.sym} 200 800 0 0 {name=NND1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l140 lab=nid}
C {lab_pin.sym} 180 800 0 0 {name=l141 lab=din}
C {lab_pin.sym} 220 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l143 lab=vss}
C {asap7_pfet.sym} 400 800 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l144 lab=ra}
C {lab_pin.sym} 380 800 0 0 {name=l145 lab=xd}
C {lab_pin.sym} 420 830 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l147 lab=vdd}
C {asap7_nfet.sym} 600 800 0 0 {name=NND3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l148 lab=ra}
C {lab_pin.sym} 580 800 0 0 {name=l149 lab=xd}
C {lab_pin.sym} 620 830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l151 lab=vss}
C {asap7_pfet.sym} 800 800 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l152 lab=pfd}
C {lab_pin.sym} 780 800 0 0 {name=l153 lab=ra}
C {lab_pin.sym} 820 830 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l155 lab=vdd}
C {asap7_pfet.sym} 1000 800 0 0 {name=NPD5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l156 lab=xd}
C {lab_pin.sym} 980 800 0 0 {name=l157 lab=ck_n}
C {lab_pin.sym} 1020 830 0 0 {name=l158 lab=pfd}
C {lab_pin.sym} 1020 800 0 0 {name=l159 lab=vdd}
C {asap7_nfet.sym} 1200 800 0 0 {name=NND5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l160 lab=xd}
C {lab_pin.sym} 1180 800 0 0 {name=l161 lab=ck_p}
C {lab_pin.sym} 1220 830 0 0 {name=l162 lab=nfd}
C {lab_pin.sym} 1220 800 0 0 {name=l163 lab=vss}
C {asap7_nfet.sym} 1400 800 0 0 {name=NND4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l164 lab=nfd}
C {lab_pin.sym} 1380 800 0 0 {name=l165 lab=ra}
C {lab_pin.sym} 1420 830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l167 lab=vss}
C {asap7_pfet.sym} 0 1000 0 0 {name=NPE1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l168 lab=pie}
C {lab_pin.sym} -20 1000 0 0 {name=l169 lab=ra}
C {lab_pin.sym} 20 1030 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l171 lab=vdd}
C {asap7_pfet.sym} 200 1000 0 0 {name=NPE2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l172 lab=xe}
C {lab_pin.sym} 180 1000 0 0 {name=l173 lab=ck_n}
C {lab_pin.sym} 220 1030 0 0 {name=l174 lab=pie}
C {lab_pin.sym} 220 1000 0 0 {name=l175 lab=vdd}
C {asap7_nfet.sym} 400 1000 0 0 {name=NNE2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 970 0 0 {name=l176 lab=xe}
C {lab_pin.sym} 380 1000 0 0 {name=l177 lab=ck_p}
C {lab_pin.sym} 420 1030 0 0 {name=l178 lab=nie}
C {lab_pin.sym} 420 1000 0 0 {name=l179 lab=vss}
C {asap7_nfet.sym} 600 1000 0 0 {name=NNE1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l180 lab=nie}
C {lab_pin.sym} 580 1000 0 0 {name=l181 lab=ra}
C {lab_pin.sym} 620 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l183 lab=vss}
C {asap7_pfet.sym} 800 1000 0 0 {name=NPE3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 0 {name=l184 lab=q1}
C {lab_pin.sym} 780 1000 0 0 {name=l185 lab=xe}
C {lab_pin.sym} 820 1030 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l187 lab=vdd}
C {asap7_nfet.sym} 1000 1000 0 0 {name=NNE3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 970 0 0 {name=l188 lab=q1}
C {lab_pin.sym} 980 1000 0 0 {name=l189 lab=xe}
C {lab_pin.sym} 1020 1030 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l191 lab=vss}
C {asap7_pfet.sym} 1200 1000 0 0 {name=NPE4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l192 lab=pfe}
C {lab_pin.sym} 1180 1000 0 0 {name=l193 lab=q1}
C {lab_pin.sym} 1220 1030 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l195 lab=vdd}
C {asap7_pfet.sym} 1400 1000 0 0 {name=NPE5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 970 0 0 {name=l196 lab=xe}
C {lab_pin.sym} 1380 1000 0 0 {name=l197 lab=ck_p}
C {lab_pin.sym} 1420 1030 0 0 {name=l198 lab=pfe}
C {lab_pin.sym} 1420 1000 0 0 {name=l199 lab=vdd}
C {asap7_nfet.sym} 0 1200 0 0 {name=NNE5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l200 lab=xe}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=ck_n}
C {lab_pin.sym} 20 1230 0 0 {name=l202 lab=nfe}
C {lab_pin.sym} 20 1200 0 0 {name=l203 lab=vss}
C {asap7_nfet.sym} 200 1200 0 0 {name=NNE4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=l204 lab=nfe}
C {lab_pin.sym} 180 1200 0 0 {name=l205 lab=q1}
C {lab_pin.sym} 220 1230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l207 lab=vss}
C {capa.sym} 0 1500 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 1470 0 0 {name=l208 lab=din}
C {lab_pin.sym} 0 1530 0 0 {name=l209 lab=vss}
C {capa.sym} 100 1500 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 100 1470 0 0 {name=l210 lab=ck_p}
C {lab_pin.sym} 100 1530 0 0 {name=l211 lab=vss}
C {capa.sym} 200 1500 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 200 1470 0 0 {name=l212 lab=ck_n}
C {lab_pin.sym} 200 1530 0 0 {name=l213 lab=vss}
C {capa.sym} 300 1500 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 300 1470 0 0 {name=l214 lab=q0}
C {lab_pin.sym} 300 1530 0 0 {name=l215 lab=vss}
C {capa.sym} 400 1500 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 400 1470 0 0 {name=l216 lab=q1}
C {lab_pin.sym} 400 1530 0 0 {name=l217 lab=vss}
C {capa.sym} 500 1500 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 500 1470 0 0 {name=l218 lab=fa}
C {lab_pin.sym} 500 1530 0 0 {name=l219 lab=vss}
C {capa.sym} 600 1500 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 1470 0 0 {name=l220 lab=fb}
C {lab_pin.sym} 600 1530 0 0 {name=l221 lab=vss}
C {capa.sym} 700 1500 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 700 1470 0 0 {name=l222 lab=ra}
C {lab_pin.sym} 700 1530 0 0 {name=l223 lab=vss}
C {capa.sym} 800 1500 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 800 1470 0 0 {name=l224 lab=xa}
C {lab_pin.sym} 800 1530 0 0 {name=l225 lab=vss}
C {capa.sym} 900 1500 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 900 1470 0 0 {name=l226 lab=pia}
C {lab_pin.sym} 900 1530 0 0 {name=l227 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1000 1470 0 0 {name=l228 lab=nia}
C {lab_pin.sym} 1000 1530 0 0 {name=l229 lab=vss}
C {capa.sym} 1100 1500 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1100 1470 0 0 {name=l230 lab=pfa}
C {lab_pin.sym} 1100 1530 0 0 {name=l231 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1200 1470 0 0 {name=l232 lab=nfa}
C {lab_pin.sym} 1200 1530 0 0 {name=l233 lab=vss}
C {capa.sym} 1300 1500 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1300 1470 0 0 {name=l234 lab=xb}
C {lab_pin.sym} 1300 1530 0 0 {name=l235 lab=vss}
C {capa.sym} 1400 1500 0 0 {name=C15 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1400 1470 0 0 {name=l236 lab=pib}
C {lab_pin.sym} 1400 1530 0 0 {name=l237 lab=vss}
C {capa.sym} 1500 1500 0 0 {name=C16 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1500 1470 0 0 {name=l238 lab=nib}
C {lab_pin.sym} 1500 1530 0 0 {name=l239 lab=vss}
C {capa.sym} 0 1650 0 0 {name=C17 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 1620 0 0 {name=l240 lab=pfb}
C {lab_pin.sym} 0 1680 0 0 {name=l241 lab=vss}
C {capa.sym} 100 1650 0 0 {name=C18 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 100 1620 0 0 {name=l242 lab=nfb}
C {lab_pin.sym} 100 1680 0 0 {name=l243 lab=vss}
C {capa.sym} 200 1650 0 0 {name=C19 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 200 1620 0 0 {name=l244 lab=xc}
C {lab_pin.sym} 200 1680 0 0 {name=l245 lab=vss}
C {capa.sym} 300 1650 0 0 {name=C20 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 300 1620 0 0 {name=l246 lab=pic}
C {lab_pin.sym} 300 1680 0 0 {name=l247 lab=vss}
C {capa.sym} 400 1650 0 0 {name=C21 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 400 1620 0 0 {name=l248 lab=nic}
C {lab_pin.sym} 400 1680 0 0 {name=l249 lab=vss}
C {capa.sym} 500 1650 0 0 {name=C22 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 500 1620 0 0 {name=l250 lab=pfc}
C {lab_pin.sym} 500 1680 0 0 {name=l251 lab=vss}
C {capa.sym} 600 1650 0 0 {name=C23 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 1620 0 0 {name=l252 lab=nfc}
C {lab_pin.sym} 600 1680 0 0 {name=l253 lab=vss}
C {capa.sym} 700 1650 0 0 {name=C24 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 700 1620 0 0 {name=l254 lab=xd}
C {lab_pin.sym} 700 1680 0 0 {name=l255 lab=vss}
C {capa.sym} 800 1650 0 0 {name=C25 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 800 1620 0 0 {name=l256 lab=pid}
C {lab_pin.sym} 800 1680 0 0 {name=l257 lab=vss}
C {capa.sym} 900 1650 0 0 {name=C26 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 900 1620 0 0 {name=l258 lab=nid}
C {lab_pin.sym} 900 1680 0 0 {name=l259 lab=vss}
C {capa.sym} 1000 1650 0 0 {name=C27 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1000 1620 0 0 {name=l260 lab=pfd}
C {lab_pin.sym} 1000 1680 0 0 {name=l261 lab=vss}
C {capa.sym} 1100 1650 0 0 {name=C28 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1100 1620 0 0 {name=l262 lab=nfd}
C {lab_pin.sym} 1100 1680 0 0 {name=l263 lab=vss}
C {capa.sym} 1200 1650 0 0 {name=C29 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1200 1620 0 0 {name=l264 lab=xe}
C {lab_pin.sym} 1200 1680 0 0 {name=l265 lab=vss}
C {capa.sym} 1300 1650 0 0 {name=C30 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1300 1620 0 0 {name=l266 lab=pie}
C {lab_pin.sym} 1300 1680 0 0 {name=l267 lab=vss}
C {capa.sym} 1400 1650 0 0 {name=C31 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1400 1620 0 0 {name=l268 lab=nie}
C {lab_pin.sym} 1400 1680 0 0 {name=l269 lab=vss}
C {capa.sym} 1500 1650 0 0 {name=C32 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1500 1620 0 0 {name=l270 lab=pfe}
C {lab_pin.sym} 1500 1680 0 0 {name=l271 lab=vss}
C {capa.sym} 0 1800 0 0 {name=C33 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 1770 0 0 {name=l272 lab=nfe}
C {lab_pin.sym} 0 1830 0 0 {name=l273 lab=vss}
