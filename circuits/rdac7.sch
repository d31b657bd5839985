v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rdac7: 7-bit threshold DAC. outp - outn = (neg ? -1 : +1) x code x 2 vdd/700, i.e. 2 mV a code at vdd = 0.70 V,
with both outputs at 5/7 vdd at every code (the resistor ratios, by arithmetic). The step is a fixed share of vdd
(no bandgap), like the common mode of the CTLE that the latches compare against.
Topology: supply-switched R-2R, two ladders: A (positive) and B (negative). Each leg is driven by a CMOS inverter to
vdd or vss, so each leg ends on the supply itself, and by superposition the output is a fixed binary-weighted sum of
the bits. No reference rail carries a code-dependent current. (Legs switched between a divider's common-mode tap and a
tap away from it would load those taps with a code-dependent conductance, and the INL with it.)
Bit k: INV1 (NP1k/NN1k) makes cbk = not ck and drives leg k of ladder B; INV2 (NP2k/NN2k) makes cdk = ck and drives
leg k of ladder A.
Ladder A: legs 79350 + switch = 2R', series R' = 40000, termination 80000 to vss. Its top node la6 has
Ru = 32R'/125 = 10240 to vdd and Rd = 32R'/18 = 71111.1 to vss: la6 = 5/7 vdd + code x vdd/700.
Ladder B: legs driven by not ck, termination to vdd (the ones complement plus one LSB), Ru = 32R'/93 = 13763.4,
Rd = 32R'/50 = 25600: lb6 = 5/7 vdd - code x vdd/700. R' against Ru and Rd attenuates the 0..vdd leg swing
by 32/175. The resistor ratios set the step and the common mode.
Sign: four transmission gates (NTNA/NTPA .. NTND/NTPD) swap la6 and lb6 onto outp and outn; with neg low,
outp = la6. The swap carries no DC current, so it adds only to the output resistance. neg goes through two
2-fin inverters (negb, negd), so the pin sees one gate.
Sizes: R' = 40 kohm keeps the current low at a moderate output resistance.
Leg inverters: NMOS 8 fins and PMOS 11 fins (PMOS fins chosen so that pull-up and pull-down match). The leg
resistor is 2R' less the inverter's on resistance, so the R-2R ratio holds; its corner spread is a small share
of a leg. Swap gates: 6 fins each.
Decoupling: 10p to vss on outp and on outn: a latch's kick (a few fF swinging 0 to vdd at 4 GHz) is a charge
division against it, whatever the output resistance, so it must be large against the latches' input charge.
Devices: 40 transistors, 32 resistors, 2 decoupling capacitors, 40 wire loads. Each net but vdd and vss carries cw_local to vss.
} -400 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=c0}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=c2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=c3}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=c4}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=c5}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=c6}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=neg}
C {opin.sym} -400 20 0 0 {name=p9 lab=outp}
C {opin.sym} -400 60 0 0 {name=p10 lab=outn}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vss}
C {asap7_pfet.sym} 100 0 0 0 {name=NP10 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=cb0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=c0}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 100 100 0 0 {name=NN10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=cb0}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 100 300 0 0 {name=NP20 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 120 270 0 0 {name=l9 lab=cd0}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=cb0}
C {lab_pin.sym} 120 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 100 400 0 0 {name=NN20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 370 0 0 {name=l13 lab=cd0}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=cb0}
C {lab_pin.sym} 120 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l16 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=NP11 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=cb1}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {asap7_nfet.sym} 400 100 0 0 {name=NN11 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=cb1}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {asap7_pfet.sym} 400 300 0 0 {name=NP21 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=cd1}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=cb1}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
C {asap7_nfet.sym} 400 400 0 0 {name=NN21 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=cd1}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=cb1}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
C {asap7_pfet.sym} 700 0 0 0 {name=NP12 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=cb2}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=c2}
C {lab_pin.sym} 720 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
C {asap7_nfet.sym} 700 100 0 0 {name=NN12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 720 70 0 0 {name=l37 lab=cb2}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 720 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l40 lab=vss}
C {asap7_pfet.sym} 700 300 0 0 {name=NP22 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 720 270 0 0 {name=l41 lab=cd2}
C {lab_pin.sym} 680 300 0 0 {name=l42 lab=cb2}
C {lab_pin.sym} 720 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 300 0 0 {name=l44 lab=vdd}
C {asap7_nfet.sym} 700 400 0 0 {name=NN22 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 720 370 0 0 {name=l45 lab=cd2}
C {lab_pin.sym} 680 400 0 0 {name=l46 lab=cb2}
C {lab_pin.sym} 720 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l48 lab=vss}
C {asap7_pfet.sym} 1000 0 0 0 {name=NP13 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=cb3}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=c3}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=vdd}
C {asap7_nfet.sym} 1000 100 0 0 {name=NN13 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 70 0 0 {name=l53 lab=cb3}
C {lab_pin.sym} 980 100 0 0 {name=l54 lab=c3}
C {lab_pin.sym} 1020 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l56 lab=vss}
C {asap7_pfet.sym} 1000 300 0 0 {name=NP23 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1020 270 0 0 {name=l57 lab=cd3}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=cb3}
C {lab_pin.sym} 1020 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 1000 400 0 0 {name=NN23 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 370 0 0 {name=l61 lab=cd3}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=cb3}
C {lab_pin.sym} 1020 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=vss}
C {asap7_pfet.sym} 1300 0 0 0 {name=NP14 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1320 -30 0 0 {name=l65 lab=cb4}
C {lab_pin.sym} 1280 0 0 0 {name=l66 lab=c4}
C {lab_pin.sym} 1320 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l68 lab=vdd}
C {asap7_nfet.sym} 1300 100 0 0 {name=NN14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 70 0 0 {name=l69 lab=cb4}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=c4}
C {lab_pin.sym} 1320 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l72 lab=vss}
C {asap7_pfet.sym} 1300 300 0 0 {name=NP24 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1320 270 0 0 {name=l73 lab=cd4}
C {lab_pin.sym} 1280 300 0 0 {name=l74 lab=cb4}
C {lab_pin.sym} 1320 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 300 0 0 {name=l76 lab=vdd}
C {asap7_nfet.sym} 1300 400 0 0 {name=NN24 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 370 0 0 {name=l77 lab=cd4}
C {lab_pin.sym} 1280 400 0 0 {name=l78 lab=cb4}
C {lab_pin.sym} 1320 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l80 lab=vss}
C {asap7_pfet.sym} 1600 0 0 0 {name=NP15 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1620 -30 0 0 {name=l81 lab=cb5}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=c5}
C {lab_pin.sym} 1620 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l84 lab=vdd}
C {asap7_nfet.sym} 1600 100 0 0 {name=NN15 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 70 0 0 {name=l85 lab=cb5}
C {lab_pin.sym} 1580 100 0 0 {name=l86 lab=c5}
C {lab_pin.sym} 1620 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l88 lab=vss}
C {asap7_pfet.sym} 1600 300 0 0 {name=NP25 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1620 270 0 0 {name=l89 lab=cd5}
C {lab_pin.sym} 1580 300 0 0 {name=l90 lab=cb5}
C {lab_pin.sym} 1620 330 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l92 lab=vdd}
C {asap7_nfet.sym} 1600 400 0 0 {name=NN25 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=cd5}
C {lab_pin.sym} 1580 400 0 0 {name=l94 lab=cb5}
C {lab_pin.sym} 1620 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=vss}
C {asap7_pfet.sym} 1900 0 0 0 {name=NP16 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1920 -30 0 0 {name=l97 lab=cb6}
C {lab_pin.sym} 1880 0 0 0 {name=l98 lab=c6}
C {lab_pin.sym} 1920 30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l100 lab=vdd}
C {asap7_nfet.sym} 1900 100 0 0 {name=NN16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 70 0 0 {name=l101 lab=cb6}
C {lab_pin.sym} 1880 100 0 0 {name=l102 lab=c6}
C {lab_pin.sym} 1920 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l104 lab=vss}
C {asap7_pfet.sym} 1900 300 0 0 {name=NP26 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1920 270 0 0 {name=l105 lab=cd6}
C {lab_pin.sym} 1880 300 0 0 {name=l106 lab=cb6}
C {lab_pin.sym} 1920 330 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l108 lab=vdd}
C {asap7_nfet.sym} 1900 400 0 0 {name=NN26 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 370 0 0 {name=l109 lab=cd6}
C {lab_pin.sym} 1880 400 0 0 {name=l110 lab=cb6}
C {lab_pin.sym} 1920 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l112 lab=vss}
C {asap7_pfet.sym} 2300 0 0 0 {name=NPG1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 -30 0 0 {name=l113 lab=negb}
C {lab_pin.sym} 2280 0 0 0 {name=l114 lab=neg}
C {lab_pin.sym} 2320 30 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l116 lab=vdd}
C {asap7_nfet.sym} 2300 100 0 0 {name=NNG1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 70 0 0 {name=l117 lab=negb}
C {lab_pin.sym} 2280 100 0 0 {name=l118 lab=neg}
C {lab_pin.sym} 2320 130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l120 lab=vss}
C {asap7_pfet.sym} 2300 300 0 0 {name=NPG2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 270 0 0 {name=l121 lab=negd}
C {lab_pin.sym} 2280 300 0 0 {name=l122 lab=negb}
C {lab_pin.sym} 2320 330 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2320 300 0 0 {name=l124 lab=vdd}
C {asap7_nfet.sym} 2300 400 0 0 {name=NNG2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2320 370 0 0 {name=l125 lab=negd}
C {lab_pin.sym} 2280 400 0 0 {name=l126 lab=negb}
C {lab_pin.sym} 2320 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l128 lab=vss}
C {res.sym} 100 700 0 0 {name=RLA0 value="'79350*rscale'" m=1}
C {lab_pin.sym} 100 670 0 0 {name=l129 lab=la0}
C {lab_pin.sym} 100 730 0 0 {name=l130 lab=cd0}
C {res.sym} 250 700 0 0 {name=RSA0 value="'40000*rscale'" m=1}
C {lab_pin.sym} 250 670 0 0 {name=l131 lab=la0}
C {lab_pin.sym} 250 730 0 0 {name=l132 lab=la1}
C {res.sym} 400 700 0 0 {name=RLA1 value="'79350*rscale'" m=1}
C {lab_pin.sym} 400 670 0 0 {name=l133 lab=la1}
C {lab_pin.sym} 400 730 0 0 {name=l134 lab=cd1}
C {res.sym} 550 700 0 0 {name=RSA1 value="'40000*rscale'" m=1}
C {lab_pin.sym} 550 670 0 0 {name=l135 lab=la1}
C {lab_pin.sym} 550 730 0 0 {name=l136 lab=la2}
C {res.sym} 700 700 0 0 {name=RLA2 value="'79350*rscale'" m=1}
C {lab_pin.sym} 700 670 0 0 {name=l137 lab=la2}
C {lab_pin.sym} 700 730 0 0 {name=l138 lab=cd2}
C {res.sym} 850 700 0 0 {name=RSA2 value="'40000*rscale'" m=1}
C {lab_pin.sym} 850 670 0 0 {name=l139 lab=la2}
C {lab_pin.sym} 850 730 0 0 {name=l140 lab=la3}
C {res.sym} 1000 700 0 0 {name=RLA3 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l141 lab=la3}
C {lab_pin.sym} 1000 730 0 0 {name=l142 lab=cd3}
C {res.sym} 1150 700 0 0 {name=RSA3 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1150 670 0 0 {name=l143 lab=la3}
C {lab_pin.sym} 1150 730 0 0 {name=l144 lab=la4}
C {res.sym} 1300 700 0 0 {name=RLA4 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1300 670 0 0 {name=l145 lab=la4}
C {lab_pin.sym} 1300 730 0 0 {name=l146 lab=cd4}
C {res.sym} 1450 700 0 0 {name=RSA4 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1450 670 0 0 {name=l147 lab=la4}
C {lab_pin.sym} 1450 730 0 0 {name=l148 lab=la5}
C {res.sym} 1600 700 0 0 {name=RLA5 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l149 lab=la5}
C {lab_pin.sym} 1600 730 0 0 {name=l150 lab=cd5}
C {res.sym} 1750 700 0 0 {name=RSA5 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1750 670 0 0 {name=l151 lab=la5}
C {lab_pin.sym} 1750 730 0 0 {name=l152 lab=la6}
C {res.sym} 1900 700 0 0 {name=RLA6 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1900 670 0 0 {name=l153 lab=la6}
C {lab_pin.sym} 1900 730 0 0 {name=l154 lab=cd6}
C {res.sym} 0 700 0 0 {name=RTA value="'80000*rscale'" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l155 lab=la0}
C {lab_pin.sym} 0 730 0 0 {name=l156 lab=vss}
C {res.sym} 2300 700 0 0 {name=RUA value="'10240*rscale'" m=1}
C {lab_pin.sym} 2300 670 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2300 730 0 0 {name=l158 lab=la6}
C {res.sym} 2450 700 0 0 {name=RDA value="'71111.1*rscale'" m=1}
C {lab_pin.sym} 2450 670 0 0 {name=l159 lab=la6}
C {lab_pin.sym} 2450 730 0 0 {name=l160 lab=vss}
C {res.sym} 100 1000 0 0 {name=RLB0 value="'79350*rscale'" m=1}
C {lab_pin.sym} 100 970 0 0 {name=l161 lab=lb0}
C {lab_pin.sym} 100 1030 0 0 {name=l162 lab=cb0}
C {res.sym} 250 1000 0 0 {name=RSB0 value="'40000*rscale'" m=1}
C {lab_pin.sym} 250 970 0 0 {name=l163 lab=lb0}
C {lab_pin.sym} 250 1030 0 0 {name=l164 lab=lb1}
C {res.sym} 400 1000 0 0 {name=RLB1 value="'79350*rscale'" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l165 lab=lb1}
C {lab_pin.sym} 400 1030 0 0 {name=l166 lab=cb1}
C {res.sym} 550 1000 0 0 {name=RSB1 value="'40000*rscale'" m=1}
C {lab_pin.sym} 550 970 0 0 {name=l167 lab=lb1}
C {lab_pin.sym} 550 1030 0 0 {name=l168 lab=lb2}
C {res.sym} 700 1000 0 0 {name=RLB2 value="'79350*rscale'" m=1}
C {lab_pin.sym} 700 970 0 0 {name=l169 lab=lb2}
C {lab_pin.sym} 700 1030 0 0 {name=l170 lab=cb2}
C {res.sym} 850 1000 0 0 {name=RSB2 value="'40000*rscale'" m=1}
C {lab_pin.sym} 850 970 0 0 {name=l171 lab=lb2}
C {lab_pin.sym} 850 1030 0 0 {name=l172 lab=lb3}
C {res.sym} 1000 1000 0 0 {name=RLB3 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l173 lab=lb3}
C {lab_pin.sym} 1000 1030 0 0 {name=l174 lab=cb3}
C {res.sym} 1150 1000 0 0 {name=RSB3 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1150 970 0 0 {name=l175 lab=lb3}
C {lab_pin.sym} 1150 1030 0 0 {name=l176 lab=lb4}
C {res.sym} 1300 1000 0 0 {name=RLB4 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=lb4}
C {lab_pin.sym} 1300 1030 0 0 {name=l178 lab=cb4}
C {res.sym} 1450 1000 0 0 {name=RSB4 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1450 970 0 0 {name=l179 lab=lb4}
C {lab_pin.sym} 1450 1030 0 0 {name=l180 lab=lb5}
C {res.sym} 1600 1000 0 0 {name=RLB5 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l181 lab=lb5}
C {lab_pin.sym} 1600 1030 0 0 {name=l182 lab=cb5}
C {res.sym} 1750 1000 0 0 {name=RSB5 value="'40000*rscale'" m=1}
C {lab_pin.sym} 1750 970 0 0 {name=l183 lab=lb5}
C {lab_pin.sym} 1750 1030 0 0 {name=l184 lab=lb6}
C {res.sym} 1900 1000 0 0 {name=RLB6 value="'79350*rscale'" m=1}
C {lab_pin.sym} 1900 970 0 0 {name=l185 lab=lb6}
C {lab_pin.sym} 1900 1030 0 0 {name=l186 lab=cb6}
C {res.sym} 0 1000 0 0 {name=RTB value="'80000*rscale'" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l187 lab=lb0}
C {lab_pin.sym} 0 1030 0 0 {name=l188 lab=vdd}
C {res.sym} 2300 1000 0 0 {name=RUB value="'13763.4*rscale'" m=1}
C {lab_pin.sym} 2300 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2300 1030 0 0 {name=l190 lab=lb6}
C {res.sym} 2450 1000 0 0 {name=RDB value="'25600*rscale'" m=1}
C {lab_pin.sym} 2450 970 0 0 {name=l191 lab=lb6}
C {lab_pin.sym} 2450 1030 0 0 {name=l192 lab=vss}
C {asap7_nfet.sym} 2700 700 0 0 {name=NTNA model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2720 670 0 0 {name=l193 lab=la6}
C {lab_pin.sym} 2680 700 0 0 {name=l194 lab=negb}
C {lab_pin.sym} 2720 730 0 0 {name=l195 lab=outp}
C {lab_pin.sym} 2720 700 0 0 {name=l196 lab=vss}
C {asap7_pfet.sym} 2700 850 0 0 {name=NTPA model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2720 820 0 0 {name=l197 lab=la6}
C {lab_pin.sym} 2680 850 0 0 {name=l198 lab=negd}
C {lab_pin.sym} 2720 880 0 0 {name=l199 lab=outp}
C {lab_pin.sym} 2720 850 0 0 {name=l200 lab=vdd}
C {asap7_nfet.sym} 2950 700 0 0 {name=NTNB model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2970 670 0 0 {name=l201 lab=lb6}
C {lab_pin.sym} 2930 700 0 0 {name=l202 lab=negd}
C {lab_pin.sym} 2970 730 0 0 {name=l203 lab=outp}
C {lab_pin.sym} 2970 700 0 0 {name=l204 lab=vss}
C {asap7_pfet.sym} 2950 850 0 0 {name=NTPB model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2970 820 0 0 {name=l205 lab=lb6}
C {lab_pin.sym} 2930 850 0 0 {name=l206 lab=negb}
C {lab_pin.sym} 2970 880 0 0 {name=l207 lab=outp}
C {lab_pin.sym} 2970 850 0 0 {name=l208 lab=vdd}
C {asap7_nfet.sym} 3200 700 0 0 {name=NTNC model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3220 670 0 0 {name=l209 lab=lb6}
C {lab_pin.sym} 3180 700 0 0 {name=l210 lab=negb}
C {lab_pin.sym} 3220 730 0 0 {name=l211 lab=outn}
C {lab_pin.sym} 3220 700 0 0 {name=l212 lab=vss}
C {asap7_pfet.sym} 3200 850 0 0 {name=NTPC model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3220 820 0 0 {name=l213 lab=lb6}
C {lab_pin.sym} 3180 850 0 0 {name=l214 lab=negd}
C {lab_pin.sym} 3220 880 0 0 {name=l215 lab=outn}
C {lab_pin.sym} 3220 850 0 0 {name=l216 lab=vdd}
C {asap7_nfet.sym} 3450 700 0 0 {name=NTND model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3470 670 0 0 {name=l217 lab=la6}
C {lab_pin.sym} 3430 700 0 0 {name=l218 lab=negd}
C {lab_pin.sym} 3470 730 0 0 {name=l219 lab=outn}
C {lab_pin.sym} 3470 700 0 0 {name=l220 lab=vss}
C {asap7_pfet.sym} 3450 850 0 0 {name=NTPD model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3470 820 0 0 {name=l221 lab=la6}
C {lab_pin.sym} 3430 850 0 0 {name=l222 lab=negb}
C {lab_pin.sym} 3470 880 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 3470 850 0 0 {name=l224 lab=vdd}
C {capa.sym} 2700 1100 0 0 {name=CDP m=1 value="'10p*cscale'"}
C {lab_pin.sym} 2700 1070 0 0 {name=l225 lab=outp}
C {lab_pin.sym} 2700 1130 0 0 {name=l226 lab=vss}
C {capa.sym} 2850 1100 0 0 {name=CDN m=1 value="'10p*cscale'"}
C {lab_pin.sym} 2850 1070 0 0 {name=l227 lab=outn}
C {lab_pin.sym} 2850 1130 0 0 {name=l228 lab=vss}
C {capa.sym} 100 1400 0 0 {name=CW0 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 100 1370 0 0 {name=l229 lab=c0}
C {lab_pin.sym} 100 1430 0 0 {name=l230 lab=vss}
C {capa.sym} 160 1400 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 160 1370 0 0 {name=l231 lab=c1}
C {lab_pin.sym} 160 1430 0 0 {name=l232 lab=vss}
C {capa.sym} 220 1400 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 220 1370 0 0 {name=l233 lab=c2}
C {lab_pin.sym} 220 1430 0 0 {name=l234 lab=vss}
C {capa.sym} 280 1400 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 280 1370 0 0 {name=l235 lab=c3}
C {lab_pin.sym} 280 1430 0 0 {name=l236 lab=vss}
C {capa.sym} 340 1400 0 0 {name=CW4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 340 1370 0 0 {name=l237 lab=c4}
C {lab_pin.sym} 340 1430 0 0 {name=l238 lab=vss}
C {capa.sym} 400 1400 0 0 {name=CW5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 400 1370 0 0 {name=l239 lab=c5}
C {lab_pin.sym} 400 1430 0 0 {name=l240 lab=vss}
C {capa.sym} 460 1400 0 0 {name=CW6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 460 1370 0 0 {name=l241 lab=c6}
C {lab_pin.sym} 460 1430 0 0 {name=l242 lab=vss}
C {capa.sym} 520 1400 0 0 {name=CW7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 520 1370 0 0 {name=l243 lab=neg}
C {lab_pin.sym} 520 1430 0 0 {name=l244 lab=vss}
C {capa.sym} 580 1400 0 0 {name=CW8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 580 1370 0 0 {name=l245 lab=outp}
C {lab_pin.sym} 580 1430 0 0 {name=l246 lab=vss}
C {capa.sym} 640 1400 0 0 {name=CW9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 640 1370 0 0 {name=l247 lab=outn}
C {lab_pin.sym} 640 1430 0 0 {name=l248 lab=vss}
C {capa.sym} 700 1400 0 0 {name=CW10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 700 1370 0 0 {name=l249 lab=negb}
C {lab_pin.sym} 700 1430 0 0 {name=l250 lab=vss}
C {capa.sym} 760 1400 0 0 {name=CW11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 760 1370 0 0 {name=l251 lab=negd}
C {lab_pin.sym} 760 1430 0 0 {name=l252 lab=vss}
C {capa.sym} 820 1400 0 0 {name=CW12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 820 1370 0 0 {name=l253 lab=cb0}
C {lab_pin.sym} 820 1430 0 0 {name=l254 lab=vss}
C {capa.sym} 880 1400 0 0 {name=CW13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 880 1370 0 0 {name=l255 lab=cb1}
C {lab_pin.sym} 880 1430 0 0 {name=l256 lab=vss}
C {capa.sym} 940 1400 0 0 {name=CW14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 940 1370 0 0 {name=l257 lab=cb2}
C {lab_pin.sym} 940 1430 0 0 {name=l258 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=CW15 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1000 1370 0 0 {name=l259 lab=cb3}
C {lab_pin.sym} 1000 1430 0 0 {name=l260 lab=vss}
C {capa.sym} 1060 1400 0 0 {name=CW16 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1060 1370 0 0 {name=l261 lab=cb4}
C {lab_pin.sym} 1060 1430 0 0 {name=l262 lab=vss}
C {capa.sym} 1120 1400 0 0 {name=CW17 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1120 1370 0 0 {name=l263 lab=cb5}
C {lab_pin.sym} 1120 1430 0 0 {name=l264 lab=vss}
C {capa.sym} 1180 1400 0 0 {name=CW18 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1180 1370 0 0 {name=l265 lab=cb6}
C {lab_pin.sym} 1180 1430 0 0 {name=l266 lab=vss}
C {capa.sym} 1240 1400 0 0 {name=CW19 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1240 1370 0 0 {name=l267 lab=cd0}
C {lab_pin.sym} 1240 1430 0 0 {name=l268 lab=vss}
C {capa.sym} 1300 1400 0 0 {name=CW20 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1300 1370 0 0 {name=l269 lab=cd1}
C {lab_pin.sym} 1300 1430 0 0 {name=l270 lab=vss}
C {capa.sym} 1360 1400 0 0 {name=CW21 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1360 1370 0 0 {name=l271 lab=cd2}
C {lab_pin.sym} 1360 1430 0 0 {name=l272 lab=vss}
C {capa.sym} 1420 1400 0 0 {name=CW22 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1420 1370 0 0 {name=l273 lab=cd3}
C {lab_pin.sym} 1420 1430 0 0 {name=l274 lab=vss}
C {capa.sym} 1480 1400 0 0 {name=CW23 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1480 1370 0 0 {name=l275 lab=cd4}
C {lab_pin.sym} 1480 1430 0 0 {name=l276 lab=vss}
C {capa.sym} 1540 1400 0 0 {name=CW24 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1540 1370 0 0 {name=l277 lab=cd5}
C {lab_pin.sym} 1540 1430 0 0 {name=l278 lab=vss}
C {capa.sym} 1600 1400 0 0 {name=CW25 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1600 1370 0 0 {name=l279 lab=cd6}
C {lab_pin.sym} 1600 1430 0 0 {name=l280 lab=vss}
C {capa.sym} 1660 1400 0 0 {name=CW26 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1660 1370 0 0 {name=l281 lab=la0}
C {lab_pin.sym} 1660 1430 0 0 {name=l282 lab=vss}
C {capa.sym} 1720 1400 0 0 {name=CW27 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1720 1370 0 0 {name=l283 lab=la1}
C {lab_pin.sym} 1720 1430 0 0 {name=l284 lab=vss}
C {capa.sym} 1780 1400 0 0 {name=CW28 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1780 1370 0 0 {name=l285 lab=la2}
C {lab_pin.sym} 1780 1430 0 0 {name=l286 lab=vss}
C {capa.sym} 1840 1400 0 0 {name=CW29 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1840 1370 0 0 {name=l287 lab=la3}
C {lab_pin.sym} 1840 1430 0 0 {name=l288 lab=vss}
C {capa.sym} 1900 1400 0 0 {name=CW30 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1900 1370 0 0 {name=l289 lab=la4}
C {lab_pin.sym} 1900 1430 0 0 {name=l290 lab=vss}
C {capa.sym} 1960 1400 0 0 {name=CW31 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1960 1370 0 0 {name=l291 lab=la5}
C {lab_pin.sym} 1960 1430 0 0 {name=l292 lab=vss}
C {capa.sym} 2020 1400 0 0 {name=CW32 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2020 1370 0 0 {name=l293 lab=la6}
C {lab_pin.sym} 2020 1430 0 0 {name=l294 lab=vss}
C {capa.sym} 2080 1400 0 0 {name=CW33 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2080 1370 0 0 {name=l295 lab=lb0}
C {lab_pin.sym} 2080 1430 0 0 {name=l296 lab=vss}
C {capa.sym} 2140 1400 0 0 {name=CW34 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2140 1370 0 0 {name=l297 lab=lb1}
C {lab_pin.sym} 2140 1430 0 0 {name=l298 lab=vss}
C {capa.sym} 2200 1400 0 0 {name=CW35 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2200 1370 0 0 {name=l299 lab=lb2}
C {lab_pin.sym} 2200 1430 0 0 {name=l300 lab=vss}
C {capa.sym} 2260 1400 0 0 {name=CW36 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2260 1370 0 0 {name=l301 lab=lb3}
C {lab_pin.sym} 2260 1430 0 0 {name=l302 lab=vss}
C {capa.sym} 2320 1400 0 0 {name=CW37 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2320 1370 0 0 {name=l303 lab=lb4}
C {lab_pin.sym} 2320 1430 0 0 {name=l304 lab=vss}
C {capa.sym} 2380 1400 0 0 {name=CW38 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2380 1370 0 0 {name=l305 lab=lb5}
C {lab_pin.sym} 2380 1430 0 0 {name=l306 lab=vss}
C {capa.sym} 2440 1400 0 0 {name=CW39 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 2440 1370 0 0 {name=l307 lab=lb6}
C {lab_pin.sym} 2440 1430 0 0 {name=l308 lab=vss}
