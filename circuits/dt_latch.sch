v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dt_latch: double-tail latch with a dual-difference threshold and an SR output stage that holds its decision a cycle
Topology (double-tail latch of Schinkel et al., ISSCC 2007, as used in High-Speed Baud-Rate Clock and Data Recovery, section 4.1):
- First stage, clocked by clk: two NMOS pairs, each with its own clk tail (NT1, NT2). xa is pulled down by inp (NA1) and refn (NA2),
  xb by inn (NB1) and refp (NB2), so xa falls first when inp + refn > inn + refp, i.e. (inp - inn) > (refp - refn).
  PMOS NPA/NPB precharge xa/xb to vdd while clk is low. No static current: when clk is high both nodes run down to vss.
- Second stage, clocked by clkb (low while clk is high): PMOS tail NPT into a cross-coupled pair (NPL/NPR, NNL/NNR) whose
  outputs outp/outn are held at vss during reset by NIL/NIR (gates on xa/xb). The side whose x node falls first is released first:
  outp rises when xa falls first.
- Output (SR) stage: inverters NIVP1/NIVN1 (opb = not outp) and NIVP2/NIVN2 (onb = not outn); push-pull drivers set the internal node qi
  high (NDQP, gate opb) or low (NDQN, gate outn) and qb the mirror (NDBP gate onb, NDBN gate outp). In reset outp = outn = 0 and all
  four drivers are off; the 1-fin cross-coupled inverters NKQP/NKQN (qb to qi) and NKBP/NKBN (qi to qb) hold qi/qb until the next
  decision. The port q is qb inverted by NOBP/NOBN, so q = qi and q carries the strong output; qb is the held internal node.
- NCP/NCN: MOS capacitors, gate on outp (outn), source and drain on qi (qb): while qi is still low the channel is on and the rising
  outp kicks qi upward (a bootstrap on the node it is about to set); they load outp and outn equally.
  q = 1 where (inp - inn) > (refp - refn) at the rising edge of clk.
Sizes (fins) and reasons:
- NA1/NB1/NA2/NB2 10: the input capacitance against the 1 fF target; the ref pair equals the data pair so that the threshold gain
  is 1. Mismatch: each device has 26 mV / sqrt(10) = 8.2 mV, four devices in the threshold give about 16 mV 1-sigma (arithmetic),
  so the 12 mV offset row is not met by sizing within the capacitance target.
- NT1/NT2 4, NPA/NPB 2: clocked tails and precharge of the first stage; xa/xb must precharge within the 125 ps reset phase.
- NPT 16, NPL/NPR 8, NNL/NNR 3, NIL/NIR 4: the second stage regenerates into its load (the output stage's gates and NCP/NCN).
- NIVP 2 / NIVN 5, NDQP/NDBP 10, NDQN/NDBN 8, NOBP 14 / NOBN 12: q drives a dfe_sel input and, through its transmission gate, the
  selector's d net (3 cw_route, a demux2 input and the next selector's sel); the q and qb drivers are alike so that outp and outn
  see equal gate loads (qb carries the extra NOBP/NOBN load, which sits behind the drivers, not on outp/outn).
- NKQ*/NKB* 1: the weakest device, so that the drivers overturn them at once; they hold q through the reset phase.
The clock pins' capacitance at each corner is measured by benches/pi_lin.py (latch_clk_ff, latch_clkb_ff).
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss.
} -1200 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -960 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -920 0 0 {name=p3 lab=refp}
C {ipin.sym} -800 -880 0 0 {name=p4 lab=refn}
C {ipin.sym} -800 -840 0 0 {name=p5 lab=clk}
C {ipin.sym} -800 -800 0 0 {name=p6 lab=clkb}
C {opin.sym} -800 -760 0 0 {name=p7 lab=q}
C {opin.sym} -800 -720 0 0 {name=p8 lab=qb}
C {iopin.sym} -800 -680 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 -640 0 0 {name=p10 lab=vss}
C {asap7_nfet.sym} 0 0 0 0 {name=NA1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ta}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7_nfet.sym} 200 0 0 0 {name=NB1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ta}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 400 0 0 0 {name=NA2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xa}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=refn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tr}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7_nfet.sym} 600 0 0 0 {name=NB2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=refp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tr}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {asap7_nfet.sym} 800 0 0 0 {name=NT1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ta}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {asap7_nfet.sym} 1000 0 0 0 {name=NT2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=tr}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 1200 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {asap7_pfet.sym} 1400 0 0 0 {name=NPB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {asap7_pfet.sym} 0 200 0 0 {name=NPT model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=tp}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {asap7_pfet.sym} 200 200 0 0 {name=NPL model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=tp}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {asap7_pfet.sym} 400 200 0 0 {name=NPR model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=tp}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 600 200 0 0 {name=NNL model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {asap7_nfet.sym} 800 200 0 0 {name=NNR model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {asap7_nfet.sym} 1000 200 0 0 {name=NIL model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {asap7_nfet.sym} 1200 200 0 0 {name=NIR model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {asap7_pfet.sym} 1400 200 0 0 {name=NIVP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=opb}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {asap7_nfet.sym} 0 400 0 0 {name=NIVN1 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=opb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 200 400 0 0 {name=NIVP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=onb}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 400 400 0 0 {name=NIVN2 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=onb}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {asap7_pfet.sym} 600 400 0 0 {name=NDQP model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=qi}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=opb}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {asap7_nfet.sym} 800 400 0 0 {name=NDQN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=qi}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {asap7_pfet.sym} 1000 400 0 0 {name=NDBP model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=onb}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vdd}
C {asap7_nfet.sym} 1200 400 0 0 {name=NDBN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1220 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vss}
C {asap7_pfet.sym} 1400 400 0 0 {name=NKQP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=qi}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vdd}
C {asap7_nfet.sym} 0 600 0 0 {name=NKQN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=qi}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {asap7_pfet.sym} 200 600 0 0 {name=NKBP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 570 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=qi}
C {lab_pin.sym} 220 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vdd}
C {asap7_nfet.sym} 400 600 0 0 {name=NKBN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=qi}
C {lab_pin.sym} 420 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vss}
C {asap7_pfet.sym} 600 600 0 0 {name=NOBP model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vdd}
C {asap7_nfet.sym} 800 600 0 0 {name=NOBN model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=q}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 820 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=vss}
C {asap7_nfet.sym} 1000 600 0 0 {name=NCP model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=qi}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=outp}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=qi}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
C {asap7_nfet.sym} 1200 600 0 0 {name=NCN model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=outn}
C {lab_pin.sym} 1220 630 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 970 0 0 {name=l125 lab=xa}
C {lab_pin.sym} 0 1030 0 0 {name=l126 lab=vss}
C {capa.sym} 120 1000 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 120 970 0 0 {name=l127 lab=inp}
C {lab_pin.sym} 120 1030 0 0 {name=l128 lab=vss}
C {capa.sym} 240 1000 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 240 970 0 0 {name=l129 lab=ta}
C {lab_pin.sym} 240 1030 0 0 {name=l130 lab=vss}
C {capa.sym} 360 1000 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 360 970 0 0 {name=l131 lab=xb}
C {lab_pin.sym} 360 1030 0 0 {name=l132 lab=vss}
C {capa.sym} 480 1000 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 480 970 0 0 {name=l133 lab=inn}
C {lab_pin.sym} 480 1030 0 0 {name=l134 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 970 0 0 {name=l135 lab=refn}
C {lab_pin.sym} 600 1030 0 0 {name=l136 lab=vss}
C {capa.sym} 720 1000 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 720 970 0 0 {name=l137 lab=tr}
C {lab_pin.sym} 720 1030 0 0 {name=l138 lab=vss}
C {capa.sym} 840 1000 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 840 970 0 0 {name=l139 lab=refp}
C {lab_pin.sym} 840 1030 0 0 {name=l140 lab=vss}
C {capa.sym} 960 1000 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 960 970 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 960 1030 0 0 {name=l142 lab=vss}
C {capa.sym} 1080 1000 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1080 970 0 0 {name=l143 lab=tp}
C {lab_pin.sym} 1080 1030 0 0 {name=l144 lab=vss}
C {capa.sym} 0 1150 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 1120 0 0 {name=l145 lab=clkb}
C {lab_pin.sym} 0 1180 0 0 {name=l146 lab=vss}
C {capa.sym} 120 1150 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 120 1120 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 120 1180 0 0 {name=l148 lab=vss}
C {capa.sym} 240 1150 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 240 1120 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 240 1180 0 0 {name=l150 lab=vss}
C {capa.sym} 360 1150 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 360 1120 0 0 {name=l151 lab=opb}
C {lab_pin.sym} 360 1180 0 0 {name=l152 lab=vss}
C {capa.sym} 480 1150 0 0 {name=C15 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 480 1120 0 0 {name=l153 lab=onb}
C {lab_pin.sym} 480 1180 0 0 {name=l154 lab=vss}
C {capa.sym} 600 1150 0 0 {name=C16 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 1120 0 0 {name=l155 lab=qi}
C {lab_pin.sym} 600 1180 0 0 {name=l156 lab=vss}
C {capa.sym} 720 1150 0 0 {name=C17 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 720 1120 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 720 1180 0 0 {name=l158 lab=vss}
C {capa.sym} 840 1150 0 0 {name=C18 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 840 1120 0 0 {name=l159 lab=q}
C {lab_pin.sym} 840 1180 0 0 {name=l160 lab=vss}
