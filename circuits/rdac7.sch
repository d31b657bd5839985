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
} -200 -1180 0 0 0.3 0.3 {}
T {Ladder B (negative): legs driven by cbk = not ck, termination to vdd; lb6 = 5/7 vdd - code x vdd/700} 0 -460 0 0 0.4 0.4 {}
T {Ladder A (positive): legs driven by cdk = ck, termination to vss; la6 = 5/7 vdd + code x vdd/700} 0 400 0 0 0.4 0.4 {}
T {Sign swap} 4400 -700 0 0 0.4 0.4 {}
T {Wire loads (one on every net but vdd and vss)} 0 560 0 0 0.4 0.4 {}
C {ipin.sym} -60 0 0 0 {name=p1 lab=c0}
C {ipin.sym} 500 0 0 0 {name=p2 lab=c1}
C {ipin.sym} 1060 0 0 0 {name=p3 lab=c2}
C {ipin.sym} 1620 0 0 0 {name=p4 lab=c3}
C {ipin.sym} 2180 0 0 0 {name=p5 lab=c4}
C {ipin.sym} 2740 0 0 0 {name=p6 lab=c5}
C {ipin.sym} 3300 0 0 0 {name=p7 lab=c6}
C {ipin.sym} 4400 -560 0 0 {name=p8 lab=neg}
C {opin.sym} 5540 0 0 0 {name=p9 lab=outp}
C {opin.sym} 4160 0 0 1 {name=p10 lab=outn}
C {iopin.sym} -200 -560 0 1 {name=p11 lab=vdd}
C {iopin.sym} -200 -520 0 1 {name=p12 lab=vss}
C {asap7_pfet.sym} 0 -50 2 1 {name=NP10 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 0 50 0 0 {name=NN10 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 240 -50 2 1 {name=NP20 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 240 50 0 0 {name=NN20 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 560 -50 2 1 {name=NP11 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 560 50 0 0 {name=NN11 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 800 -50 2 1 {name=NP21 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 800 50 0 0 {name=NN21 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 1120 -50 2 1 {name=NP12 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 1120 50 0 0 {name=NN12 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 1360 -50 2 1 {name=NP22 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 1360 50 0 0 {name=NN22 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 1680 -50 2 1 {name=NP13 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 1680 50 0 0 {name=NN13 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 1920 -50 2 1 {name=NP23 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 1920 50 0 0 {name=NN23 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 2240 -50 2 1 {name=NP14 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 2240 50 0 0 {name=NN14 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 2480 -50 2 1 {name=NP24 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 2480 50 0 0 {name=NN24 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 2800 -50 2 1 {name=NP15 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 2800 50 0 0 {name=NN15 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 3040 -50 2 1 {name=NP25 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 3040 50 0 0 {name=NN25 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 3360 -50 2 1 {name=NP16 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 3360 50 0 0 {name=NN16 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 3600 -50 2 1 {name=NP26 model=pmos_lvt l=20n nfin=11}
C {asap7_nfet.sym} 3600 50 0 0 {name=NN26 model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 4500 -610 2 1 {name=NPG1 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 4500 -510 0 0 {name=NNG1 model=nmos_lvt l=20n nfin=2}
C {asap7_pfet.sym} 4740 -610 2 1 {name=NPG2 model=pmos_lvt l=20n nfin=2}
C {asap7_nfet.sym} 4740 -510 0 0 {name=NNG2 model=nmos_lvt l=20n nfin=2}
C {res.sym} 380 250 2 0 {name=RLA0 value="'79350*rscale'" m=1}
C {res.sym} 660 280 3 0 {name=RSA0 value="'40000*rscale'" m=1}
C {res.sym} 940 250 2 0 {name=RLA1 value="'79350*rscale'" m=1}
C {res.sym} 1220 280 3 0 {name=RSA1 value="'40000*rscale'" m=1}
C {res.sym} 1500 250 2 0 {name=RLA2 value="'79350*rscale'" m=1}
C {res.sym} 1780 280 3 0 {name=RSA2 value="'40000*rscale'" m=1}
C {res.sym} 2060 250 2 0 {name=RLA3 value="'79350*rscale'" m=1}
C {res.sym} 2340 280 3 0 {name=RSA3 value="'40000*rscale'" m=1}
C {res.sym} 2620 250 2 0 {name=RLA4 value="'79350*rscale'" m=1}
C {res.sym} 2900 280 3 0 {name=RSA4 value="'40000*rscale'" m=1}
C {res.sym} 3180 250 2 0 {name=RLA5 value="'79350*rscale'" m=1}
C {res.sym} 3460 280 3 0 {name=RSA5 value="'40000*rscale'" m=1}
C {res.sym} 3740 250 2 0 {name=RLA6 value="'79350*rscale'" m=1}
C {res.sym} 260 280 1 0 {name=RTA value="'80000*rscale'" m=1}
C {res.sym} 3900 250 0 0 {name=RUA value="'10240*rscale'" m=1}
C {res.sym} 4020 310 0 0 {name=RDA value="'71111.1*rscale'" m=1}
C {res.sym} 180 -250 0 0 {name=RLB0 value="'79350*rscale'" m=1}
C {res.sym} 460 -280 3 0 {name=RSB0 value="'40000*rscale'" m=1}
C {res.sym} 740 -250 0 0 {name=RLB1 value="'79350*rscale'" m=1}
C {res.sym} 1020 -280 3 0 {name=RSB1 value="'40000*rscale'" m=1}
C {res.sym} 1300 -250 0 0 {name=RLB2 value="'79350*rscale'" m=1}
C {res.sym} 1580 -280 3 0 {name=RSB2 value="'40000*rscale'" m=1}
C {res.sym} 1860 -250 0 0 {name=RLB3 value="'79350*rscale'" m=1}
C {res.sym} 2140 -280 3 0 {name=RSB3 value="'40000*rscale'" m=1}
C {res.sym} 2420 -250 0 0 {name=RLB4 value="'79350*rscale'" m=1}
C {res.sym} 2700 -280 3 0 {name=RSB4 value="'40000*rscale'" m=1}
C {res.sym} 2980 -250 0 0 {name=RLB5 value="'79350*rscale'" m=1}
C {res.sym} 3260 -280 3 0 {name=RSB5 value="'40000*rscale'" m=1}
C {res.sym} 3540 -250 0 0 {name=RLB6 value="'79350*rscale'" m=1}
C {res.sym} 60 -280 1 0 {name=RTB value="'80000*rscale'" m=1}
C {res.sym} 3540 -340 0 0 {name=RUB value="'13763.4*rscale'" m=1}
C {res.sym} 3700 -250 0 0 {name=RDB value="'25600*rscale'" m=1}
C {asap7_nfet.sym} 4880 120 2 1 {name=NTNA model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 5160 120 2 0 {name=NTPA model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 4880 -120 0 0 {name=NTNB model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 5160 -120 0 1 {name=NTPB model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 4400 -120 0 0 {name=NTNC model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 4680 -120 0 1 {name=NTPC model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 4400 120 2 1 {name=NTND model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 4680 120 2 0 {name=NTPD model=pmos_lvt l=20n nfin=6}
C {capa.sym} 5440 60 0 0 {name=CDP m=1 value="'10p*cscale'"}
C {capa.sym} 4240 60 0 0 {name=CDN m=1 value="'10p*cscale'"}
C {capa.sym} 20 700 0 0 {name=CW0 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 700 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 700 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 700 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 700 0 0 {name=CW4 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 700 0 0 {name=CW5 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 700 0 0 {name=CW6 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1840 700 0 0 {name=CW7 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2100 700 0 0 {name=CW8 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2360 700 0 0 {name=CW9 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 20 900 0 0 {name=CW10 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 900 0 0 {name=CW11 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 900 0 0 {name=CW12 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 900 0 0 {name=CW13 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 900 0 0 {name=CW14 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 900 0 0 {name=CW15 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 900 0 0 {name=CW16 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1840 900 0 0 {name=CW17 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2100 900 0 0 {name=CW18 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2360 900 0 0 {name=CW19 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 20 1100 0 0 {name=CW20 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 1100 0 0 {name=CW21 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 1100 0 0 {name=CW22 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1100 0 0 {name=CW23 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 1100 0 0 {name=CW24 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 1100 0 0 {name=CW25 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 1100 0 0 {name=CW26 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1840 1100 0 0 {name=CW27 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2100 1100 0 0 {name=CW28 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2360 1100 0 0 {name=CW29 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 20 1300 0 0 {name=CW30 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 1300 0 0 {name=CW31 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 1300 0 0 {name=CW32 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1300 0 0 {name=CW33 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 1300 0 0 {name=CW34 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 1300 0 0 {name=CW35 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 1300 0 0 {name=CW36 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1840 1300 0 0 {name=CW37 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2100 1300 0 0 {name=CW38 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 2360 1300 0 0 {name=CW39 m=1 value="'cw_local*wscale*cscale'"}
N -20 -50 -20 0 {lab=c0}
N -20 0 -20 50 {lab=c0}
N 20 -20 20 0 {lab=cb0}
N 20 0 20 20 {lab=cb0}
N 20 -50 40 -50 {lab=vdd}
N 40 -80 40 -50 {lab=vdd}
N 20 -80 40 -80 {lab=vdd}
N 20 50 40 50 {lab=vss}
N 40 50 40 80 {lab=vss}
N 20 80 40 80 {lab=vss}
N 220 -50 220 0 {lab=cb0}
N 220 0 220 50 {lab=cb0}
N 260 -20 260 0 {lab=cd0}
N 260 0 260 20 {lab=cd0}
N 260 -50 280 -50 {lab=vdd}
N 280 -80 280 -50 {lab=vdd}
N 260 -80 280 -80 {lab=vdd}
N 260 50 280 50 {lab=vss}
N 280 50 280 80 {lab=vss}
N 260 80 280 80 {lab=vss}
N -60 0 -20 0 {lab=c0}
N 20 0 100 0 {lab=cb0}
N 100 0 180 0 {lab=cb0}
N 180 0 220 0 {lab=cb0}
N 180 -220 180 0 {lab=cb0}
N 260 0 330 0 {lab=cd0}
N 330 0 380 0 {lab=cd0}
N 380 0 380 220 {lab=cd0}
N 380 280 630 280 {lab=la0}
N 690 280 940 280 {lab=la1}
N 180 -280 430 -280 {lab=lb0}
N 490 -280 740 -280 {lab=lb1}
N 540 -50 540 0 {lab=c1}
N 540 0 540 50 {lab=c1}
N 580 -20 580 0 {lab=cb1}
N 580 0 580 20 {lab=cb1}
N 580 -50 600 -50 {lab=vdd}
N 600 -80 600 -50 {lab=vdd}
N 580 -80 600 -80 {lab=vdd}
N 580 50 600 50 {lab=vss}
N 600 50 600 80 {lab=vss}
N 580 80 600 80 {lab=vss}
N 780 -50 780 0 {lab=cb1}
N 780 0 780 50 {lab=cb1}
N 820 -20 820 0 {lab=cd1}
N 820 0 820 20 {lab=cd1}
N 820 -50 840 -50 {lab=vdd}
N 840 -80 840 -50 {lab=vdd}
N 820 -80 840 -80 {lab=vdd}
N 820 50 840 50 {lab=vss}
N 840 50 840 80 {lab=vss}
N 820 80 840 80 {lab=vss}
N 500 0 540 0 {lab=c1}
N 580 0 660 0 {lab=cb1}
N 660 0 740 0 {lab=cb1}
N 740 0 780 0 {lab=cb1}
N 740 -220 740 0 {lab=cb1}
N 820 0 890 0 {lab=cd1}
N 890 0 940 0 {lab=cd1}
N 940 0 940 220 {lab=cd1}
N 940 280 1190 280 {lab=la1}
N 1250 280 1500 280 {lab=la2}
N 740 -280 990 -280 {lab=lb1}
N 1050 -280 1300 -280 {lab=lb2}
N 1100 -50 1100 0 {lab=c2}
N 1100 0 1100 50 {lab=c2}
N 1140 -20 1140 0 {lab=cb2}
N 1140 0 1140 20 {lab=cb2}
N 1140 -50 1160 -50 {lab=vdd}
N 1160 -80 1160 -50 {lab=vdd}
N 1140 -80 1160 -80 {lab=vdd}
N 1140 50 1160 50 {lab=vss}
N 1160 50 1160 80 {lab=vss}
N 1140 80 1160 80 {lab=vss}
N 1340 -50 1340 0 {lab=cb2}
N 1340 0 1340 50 {lab=cb2}
N 1380 -20 1380 0 {lab=cd2}
N 1380 0 1380 20 {lab=cd2}
N 1380 -50 1400 -50 {lab=vdd}
N 1400 -80 1400 -50 {lab=vdd}
N 1380 -80 1400 -80 {lab=vdd}
N 1380 50 1400 50 {lab=vss}
N 1400 50 1400 80 {lab=vss}
N 1380 80 1400 80 {lab=vss}
N 1060 0 1100 0 {lab=c2}
N 1140 0 1220 0 {lab=cb2}
N 1220 0 1300 0 {lab=cb2}
N 1300 0 1340 0 {lab=cb2}
N 1300 -220 1300 0 {lab=cb2}
N 1380 0 1450 0 {lab=cd2}
N 1450 0 1500 0 {lab=cd2}
N 1500 0 1500 220 {lab=cd2}
N 1500 280 1750 280 {lab=la2}
N 1810 280 2060 280 {lab=la3}
N 1300 -280 1550 -280 {lab=lb2}
N 1610 -280 1860 -280 {lab=lb3}
N 1660 -50 1660 0 {lab=c3}
N 1660 0 1660 50 {lab=c3}
N 1700 -20 1700 0 {lab=cb3}
N 1700 0 1700 20 {lab=cb3}
N 1700 -50 1720 -50 {lab=vdd}
N 1720 -80 1720 -50 {lab=vdd}
N 1700 -80 1720 -80 {lab=vdd}
N 1700 50 1720 50 {lab=vss}
N 1720 50 1720 80 {lab=vss}
N 1700 80 1720 80 {lab=vss}
N 1900 -50 1900 0 {lab=cb3}
N 1900 0 1900 50 {lab=cb3}
N 1940 -20 1940 0 {lab=cd3}
N 1940 0 1940 20 {lab=cd3}
N 1940 -50 1960 -50 {lab=vdd}
N 1960 -80 1960 -50 {lab=vdd}
N 1940 -80 1960 -80 {lab=vdd}
N 1940 50 1960 50 {lab=vss}
N 1960 50 1960 80 {lab=vss}
N 1940 80 1960 80 {lab=vss}
N 1620 0 1660 0 {lab=c3}
N 1700 0 1780 0 {lab=cb3}
N 1780 0 1860 0 {lab=cb3}
N 1860 0 1900 0 {lab=cb3}
N 1860 -220 1860 0 {lab=cb3}
N 1940 0 2010 0 {lab=cd3}
N 2010 0 2060 0 {lab=cd3}
N 2060 0 2060 220 {lab=cd3}
N 2060 280 2310 280 {lab=la3}
N 2370 280 2620 280 {lab=la4}
N 1860 -280 2110 -280 {lab=lb3}
N 2170 -280 2420 -280 {lab=lb4}
N 2220 -50 2220 0 {lab=c4}
N 2220 0 2220 50 {lab=c4}
N 2260 -20 2260 0 {lab=cb4}
N 2260 0 2260 20 {lab=cb4}
N 2260 -50 2280 -50 {lab=vdd}
N 2280 -80 2280 -50 {lab=vdd}
N 2260 -80 2280 -80 {lab=vdd}
N 2260 50 2280 50 {lab=vss}
N 2280 50 2280 80 {lab=vss}
N 2260 80 2280 80 {lab=vss}
N 2460 -50 2460 0 {lab=cb4}
N 2460 0 2460 50 {lab=cb4}
N 2500 -20 2500 0 {lab=cd4}
N 2500 0 2500 20 {lab=cd4}
N 2500 -50 2520 -50 {lab=vdd}
N 2520 -80 2520 -50 {lab=vdd}
N 2500 -80 2520 -80 {lab=vdd}
N 2500 50 2520 50 {lab=vss}
N 2520 50 2520 80 {lab=vss}
N 2500 80 2520 80 {lab=vss}
N 2180 0 2220 0 {lab=c4}
N 2260 0 2340 0 {lab=cb4}
N 2340 0 2420 0 {lab=cb4}
N 2420 0 2460 0 {lab=cb4}
N 2420 -220 2420 0 {lab=cb4}
N 2500 0 2570 0 {lab=cd4}
N 2570 0 2620 0 {lab=cd4}
N 2620 0 2620 220 {lab=cd4}
N 2620 280 2870 280 {lab=la4}
N 2930 280 3180 280 {lab=la5}
N 2420 -280 2670 -280 {lab=lb4}
N 2730 -280 2980 -280 {lab=lb5}
N 2780 -50 2780 0 {lab=c5}
N 2780 0 2780 50 {lab=c5}
N 2820 -20 2820 0 {lab=cb5}
N 2820 0 2820 20 {lab=cb5}
N 2820 -50 2840 -50 {lab=vdd}
N 2840 -80 2840 -50 {lab=vdd}
N 2820 -80 2840 -80 {lab=vdd}
N 2820 50 2840 50 {lab=vss}
N 2840 50 2840 80 {lab=vss}
N 2820 80 2840 80 {lab=vss}
N 3020 -50 3020 0 {lab=cb5}
N 3020 0 3020 50 {lab=cb5}
N 3060 -20 3060 0 {lab=cd5}
N 3060 0 3060 20 {lab=cd5}
N 3060 -50 3080 -50 {lab=vdd}
N 3080 -80 3080 -50 {lab=vdd}
N 3060 -80 3080 -80 {lab=vdd}
N 3060 50 3080 50 {lab=vss}
N 3080 50 3080 80 {lab=vss}
N 3060 80 3080 80 {lab=vss}
N 2740 0 2780 0 {lab=c5}
N 2820 0 2900 0 {lab=cb5}
N 2900 0 2980 0 {lab=cb5}
N 2980 0 3020 0 {lab=cb5}
N 2980 -220 2980 0 {lab=cb5}
N 3060 0 3130 0 {lab=cd5}
N 3130 0 3180 0 {lab=cd5}
N 3180 0 3180 220 {lab=cd5}
N 3180 280 3430 280 {lab=la5}
N 3490 280 3740 280 {lab=la6}
N 2980 -280 3230 -280 {lab=lb5}
N 3290 -280 3540 -280 {lab=lb6}
N 3340 -50 3340 0 {lab=c6}
N 3340 0 3340 50 {lab=c6}
N 3380 -20 3380 0 {lab=cb6}
N 3380 0 3380 20 {lab=cb6}
N 3380 -50 3400 -50 {lab=vdd}
N 3400 -80 3400 -50 {lab=vdd}
N 3380 -80 3400 -80 {lab=vdd}
N 3380 50 3400 50 {lab=vss}
N 3400 50 3400 80 {lab=vss}
N 3380 80 3400 80 {lab=vss}
N 3580 -50 3580 0 {lab=cb6}
N 3580 0 3580 50 {lab=cb6}
N 3620 -20 3620 0 {lab=cd6}
N 3620 0 3620 20 {lab=cd6}
N 3620 -50 3640 -50 {lab=vdd}
N 3640 -80 3640 -50 {lab=vdd}
N 3620 -80 3640 -80 {lab=vdd}
N 3620 50 3640 50 {lab=vss}
N 3640 50 3640 80 {lab=vss}
N 3620 80 3640 80 {lab=vss}
N 3300 0 3340 0 {lab=c6}
N 3380 0 3460 0 {lab=cb6}
N 3460 0 3540 0 {lab=cb6}
N 3540 0 3580 0 {lab=cb6}
N 3540 -220 3540 0 {lab=cb6}
N 3620 0 3690 0 {lab=cd6}
N 3690 0 3740 0 {lab=cd6}
N 3740 0 3740 220 {lab=cd6}
N 290 280 380 280 {lab=la0}
N 90 -280 180 -280 {lab=lb0}
N 3740 280 3900 280 {lab=la6}
N 3900 280 4020 280 {lab=la6}
N 3540 -310 3540 -280 {lab=lb6}
N 3540 -280 3700 -280 {lab=lb6}
N 4420 -180 4420 -150 {lab=lb6}
N 4420 -180 4540 -180 {lab=lb6}
N 4540 -180 4660 -180 {lab=lb6}
N 4660 -180 4660 -150 {lab=lb6}
N 4420 -90 4420 -60 {lab=outn}
N 4420 -60 4540 -60 {lab=outn}
N 4540 -60 4660 -60 {lab=outn}
N 4660 -90 4660 -60 {lab=outn}
N 4420 -120 4440 -120 {lab=vss}
N 4640 -120 4660 -120 {lab=vdd}
N 4900 -180 4900 -150 {lab=lb6}
N 4900 -180 5020 -180 {lab=lb6}
N 5020 -180 5140 -180 {lab=lb6}
N 5140 -180 5140 -150 {lab=lb6}
N 4900 -90 4900 -60 {lab=outp}
N 4900 -60 5020 -60 {lab=outp}
N 5020 -60 5140 -60 {lab=outp}
N 5140 -90 5140 -60 {lab=outp}
N 4900 -120 4920 -120 {lab=vss}
N 5120 -120 5140 -120 {lab=vdd}
N 4420 60 4420 90 {lab=outn}
N 4420 60 4540 60 {lab=outn}
N 4540 60 4660 60 {lab=outn}
N 4660 60 4660 90 {lab=outn}
N 4420 150 4420 180 {lab=la6}
N 4420 180 4540 180 {lab=la6}
N 4540 180 4660 180 {lab=la6}
N 4660 150 4660 180 {lab=la6}
N 4420 120 4440 120 {lab=vss}
N 4640 120 4660 120 {lab=vdd}
N 4900 60 4900 90 {lab=outp}
N 4900 60 5020 60 {lab=outp}
N 5020 60 5140 60 {lab=outp}
N 5140 60 5140 90 {lab=outp}
N 4900 150 4900 180 {lab=la6}
N 4900 180 5020 180 {lab=la6}
N 5020 180 5140 180 {lab=la6}
N 5140 150 5140 180 {lab=la6}
N 4900 120 4920 120 {lab=vss}
N 5120 120 5140 120 {lab=vdd}
N 4540 -220 4540 -180 {lab=lb6}
N 4540 -220 5020 -220 {lab=lb6}
N 5020 -220 5020 -180 {lab=lb6}
N 3700 -280 4300 -280 {lab=lb6}
N 4300 -280 4300 -220 {lab=lb6}
N 4300 -220 4540 -220 {lab=lb6}
N 4540 180 4540 220 {lab=la6}
N 4540 220 5020 220 {lab=la6}
N 5020 180 5020 220 {lab=la6}
N 4020 280 4300 280 {lab=la6}
N 4300 220 4300 280 {lab=la6}
N 4300 220 4540 220 {lab=la6}
N 4540 -60 4540 0 {lab=outn}
N 4540 0 4540 60 {lab=outn}
N 5020 -60 5020 0 {lab=outp}
N 5020 0 5020 60 {lab=outp}
N 4160 0 4240 0 {lab=outn}
N 4240 0 4540 0 {lab=outn}
N 5020 0 5440 0 {lab=outp}
N 5440 0 5540 0 {lab=outp}
N 5440 0 5440 30 {lab=outp}
N 4240 0 4240 30 {lab=outn}
N 4480 -610 4480 -560 {lab=neg}
N 4480 -560 4480 -510 {lab=neg}
N 4520 -580 4520 -560 {lab=negb}
N 4520 -560 4520 -540 {lab=negb}
N 4520 -610 4540 -610 {lab=vdd}
N 4540 -640 4540 -610 {lab=vdd}
N 4520 -640 4540 -640 {lab=vdd}
N 4520 -510 4540 -510 {lab=vss}
N 4540 -510 4540 -480 {lab=vss}
N 4520 -480 4540 -480 {lab=vss}
N 4720 -610 4720 -560 {lab=negb}
N 4720 -560 4720 -510 {lab=negb}
N 4760 -580 4760 -560 {lab=negd}
N 4760 -560 4760 -540 {lab=negd}
N 4760 -610 4780 -610 {lab=vdd}
N 4780 -640 4780 -610 {lab=vdd}
N 4760 -640 4780 -640 {lab=vdd}
N 4760 -510 4780 -510 {lab=vss}
N 4780 -510 4780 -480 {lab=vss}
N 4760 -480 4780 -480 {lab=vss}
N 4400 -560 4480 -560 {lab=neg}
N 4520 -560 4600 -560 {lab=negb}
N 4600 -560 4720 -560 {lab=negb}
N 4760 -560 4860 -560 {lab=negd}
N 4600 -560 4600 -440 {lab=negb}
C {lab_pin.sym} 20 -80 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -80 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 80 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=cb0}
C {lab_wire.sym} 330 0 0 0 {name=l6 sig_type=std_logic lab=cd0}
C {lab_wire.sym} 380 280 0 0 {name=l7 sig_type=std_logic lab=la0}
C {lab_wire.sym} 180 -280 0 0 {name=l8 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 580 -80 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 80 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -80 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 660 0 0 0 {name=l13 sig_type=std_logic lab=cb1}
C {lab_wire.sym} 890 0 0 0 {name=l14 sig_type=std_logic lab=cd1}
C {lab_wire.sym} 940 280 0 0 {name=l15 sig_type=std_logic lab=la1}
C {lab_wire.sym} 740 -280 0 0 {name=l16 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 1140 -80 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 80 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -80 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 80 3 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=cb2}
C {lab_wire.sym} 1450 0 0 0 {name=l22 sig_type=std_logic lab=cd2}
C {lab_wire.sym} 1500 280 0 0 {name=l23 sig_type=std_logic lab=la2}
C {lab_wire.sym} 1300 -280 0 0 {name=l24 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 1700 -80 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 80 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -80 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 80 3 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1780 0 0 0 {name=l29 sig_type=std_logic lab=cb3}
C {lab_wire.sym} 2010 0 0 0 {name=l30 sig_type=std_logic lab=cd3}
C {lab_wire.sym} 2060 280 0 0 {name=l31 sig_type=std_logic lab=la3}
C {lab_wire.sym} 1860 -280 0 0 {name=l32 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 2260 -80 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 80 3 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -80 1 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 80 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2340 0 0 0 {name=l37 sig_type=std_logic lab=cb4}
C {lab_wire.sym} 2570 0 0 0 {name=l38 sig_type=std_logic lab=cd4}
C {lab_wire.sym} 2620 280 0 0 {name=l39 sig_type=std_logic lab=la4}
C {lab_wire.sym} 2420 -280 0 0 {name=l40 sig_type=std_logic lab=lb4}
C {lab_pin.sym} 2820 -80 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 80 3 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -80 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 80 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2900 0 0 0 {name=l45 sig_type=std_logic lab=cb5}
C {lab_wire.sym} 3130 0 0 0 {name=l46 sig_type=std_logic lab=cd5}
C {lab_wire.sym} 3180 280 0 0 {name=l47 sig_type=std_logic lab=la5}
C {lab_wire.sym} 2980 -280 0 0 {name=l48 sig_type=std_logic lab=lb5}
C {lab_pin.sym} 3380 -80 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 80 3 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -80 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 80 3 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3460 0 0 0 {name=l53 sig_type=std_logic lab=cb6}
C {lab_wire.sym} 3690 0 0 0 {name=l54 sig_type=std_logic lab=cd6}
C {lab_wire.sym} 3740 280 0 0 {name=l55 sig_type=std_logic lab=la6}
C {lab_wire.sym} 3540 -280 0 0 {name=l56 sig_type=std_logic lab=lb6}
C {lab_pin.sym} 230 280 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 -280 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 220 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 340 3 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 -370 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 -220 3 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 -120 0 0 {name=l63 sig_type=std_logic lab=negb}
C {lab_pin.sym} 4700 -120 2 0 {name=l64 sig_type=std_logic lab=negd}
C {lab_pin.sym} 4440 -120 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 -120 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 -120 0 0 {name=l67 sig_type=std_logic lab=negd}
C {lab_pin.sym} 5180 -120 2 0 {name=l68 sig_type=std_logic lab=negb}
C {lab_pin.sym} 4920 -120 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 -120 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 120 0 0 {name=l71 sig_type=std_logic lab=negd}
C {lab_pin.sym} 4700 120 2 0 {name=l72 sig_type=std_logic lab=negb}
C {lab_pin.sym} 4440 120 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 120 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 120 0 0 {name=l75 sig_type=std_logic lab=negb}
C {lab_pin.sym} 5180 120 2 0 {name=l76 sig_type=std_logic lab=negd}
C {lab_pin.sym} 4920 120 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 120 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 90 3 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 90 3 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -640 1 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -480 3 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4760 -640 1 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4760 -480 3 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 -560 2 0 {name=l85 sig_type=std_logic lab=negd}
C {lab_pin.sym} 4600 -440 3 0 {name=l86 sig_type=std_logic lab=negb}
C {lab_pin.sym} 20 670 1 0 {name=l87 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 730 3 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 670 1 0 {name=l89 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 730 3 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 670 1 0 {name=l91 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 730 3 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 670 1 0 {name=l93 sig_type=std_logic lab=c3}
C {lab_pin.sym} 800 730 3 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 670 1 0 {name=l95 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1060 730 3 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 670 1 0 {name=l97 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1320 730 3 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 670 1 0 {name=l99 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1580 730 3 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 670 1 0 {name=l101 sig_type=std_logic lab=neg}
C {lab_pin.sym} 1840 730 3 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 670 1 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 730 3 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 670 1 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2360 730 3 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 1 0 {name=l107 sig_type=std_logic lab=negb}
C {lab_pin.sym} 20 930 3 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 870 1 0 {name=l109 sig_type=std_logic lab=negd}
C {lab_pin.sym} 280 930 3 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 870 1 0 {name=l111 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 540 930 3 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 870 1 0 {name=l113 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 800 930 3 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 870 1 0 {name=l115 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1060 930 3 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 870 1 0 {name=l117 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1320 930 3 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 870 1 0 {name=l119 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 1580 930 3 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 870 1 0 {name=l121 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 1840 930 3 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 870 1 0 {name=l123 sig_type=std_logic lab=cb6}
C {lab_pin.sym} 2100 930 3 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 870 1 0 {name=l125 sig_type=std_logic lab=cd0}
C {lab_pin.sym} 2360 930 3 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1070 1 0 {name=l127 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 20 1130 3 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1070 1 0 {name=l129 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 280 1130 3 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1070 1 0 {name=l131 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 540 1130 3 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1070 1 0 {name=l133 sig_type=std_logic lab=cd4}
C {lab_pin.sym} 800 1130 3 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1070 1 0 {name=l135 sig_type=std_logic lab=cd5}
C {lab_pin.sym} 1060 1130 3 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1070 1 0 {name=l137 sig_type=std_logic lab=cd6}
C {lab_pin.sym} 1320 1130 3 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1070 1 0 {name=l139 sig_type=std_logic lab=la0}
C {lab_pin.sym} 1580 1130 3 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1070 1 0 {name=l141 sig_type=std_logic lab=la1}
C {lab_pin.sym} 1840 1130 3 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1070 1 0 {name=l143 sig_type=std_logic lab=la2}
C {lab_pin.sym} 2100 1130 3 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1070 1 0 {name=l145 sig_type=std_logic lab=la3}
C {lab_pin.sym} 2360 1130 3 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1270 1 0 {name=l147 sig_type=std_logic lab=la4}
C {lab_pin.sym} 20 1330 3 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1270 1 0 {name=l149 sig_type=std_logic lab=la5}
C {lab_pin.sym} 280 1330 3 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1270 1 0 {name=l151 sig_type=std_logic lab=la6}
C {lab_pin.sym} 540 1330 3 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1270 1 0 {name=l153 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 800 1330 3 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1270 1 0 {name=l155 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 1060 1330 3 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1270 1 0 {name=l157 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 1320 1330 3 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1270 1 0 {name=l159 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 1580 1330 3 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1270 1 0 {name=l161 sig_type=std_logic lab=lb4}
C {lab_pin.sym} 1840 1330 3 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1270 1 0 {name=l163 sig_type=std_logic lab=lb5}
C {lab_pin.sym} 2100 1330 3 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1270 1 0 {name=l165 sig_type=std_logic lab=lb6}
C {lab_pin.sym} 2360 1330 3 0 {name=l166 sig_type=std_logic lab=vss}
