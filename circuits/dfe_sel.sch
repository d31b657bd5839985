v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sel: speculative select of the loop-unrolled DFE, static CMOS, with a retiming latch on d
d = sel ? h : l, e = sel ? l : h; r = d, captured by a latch transparent while ck is high. h and l are the q outputs of the +alpha
and -alpha dt_latch of this phase; ck/ckb are the next phase's latch clock and its complement; sel is r of the previous phase.
Topology:
- NSIP/NSIN make selb. Four transmission gates: NDHN/NDHP pass h to d and NDLN/NDLP pass l to d; NELN/NELP pass l to e and
  NEHN/NEHP pass h to e; sel/selb choose the pair that conducts. d and e are driven by the latches' q drivers through the gates.
- Retiming latch: a clocked inverter NRIP1/NRIP2/NRIN2/NRIN1 from d to xr (on while ck is high), the inverter NROP/NRON from xr
  to r, and a clocked inverter NRKP1/NRKP2/NRKN2/NRKN1 from r back to xr (on while ck is low) that holds it. r follows d while ck
  is high and holds while ck is low. No bias, no static current.
Why the latch: with sel taken from the previous phase's d the four selectors form a ring, and a new decision of one phase
re-selects every ambiguous bit (h = 0, l = 1) that the next three phases still hold before the demux takes them. The latch of
phase k-1 is transparent only while phase k's clock is high, when its d does not move, so it passes one bit a cycle and the
ripple stops there (docs/design.md, section The loop-unrolled DFE and its timing).
Sizes (fins) and reasons:
- Transmission gates 6 + 6: the h/l-to-d path sets the start of d's window; d now carries only a demux2 input and this cell's
  latch input (and 2 cw_route), not the next selector's sel gates.
- NSIP 6 / NSIN 5: selb inverter; it drives the four gates on selb (24 fins). sel-to-d is in the loop from one phase's r to the
  next phase's r (below), so selb has to follow sel at once.
- NRIP1/NRIP2 5, NRIN2/NRIN1 4: the latch's input stage; 9 fins of load on d; it drives xr (the output inverter's 18 fins and
  the keeper).
- NROP 10 / NRON 8: r drives the next selector's sel (24 fins of transmission gates and its 11-fin selb inverter) and 2 cw_route.
- NRKP1/NRKP2/NRKN2/NRKN1 1: the keeper, the weakest device, so that the input stage overwrites it at once.
- Clock pins: ck 5 fins (NRIN2, NRKP2), ckb 6 fins (NRIP2, NRKN2).
  Why these sizes: the retiming latch of phase k-1 opens when phase k's latches decide, so d of phase k settles at
  max(decision + h/l-to-d, clock-to-r + sel-to-d); that has to stay under the 62.5 ps between phases, or each transparent
  latch passes on a late d and the lateness grows round the ring. The first cut (input stage 3/2, output inverter 4/3, selb
  inverter 3/3) met it at tt, ss and ff but not at ss with doubled wire loads: r up to 111.6 ps after ck, d settling up to
  120.4 ps, 1 wrong bit of d and 3 of e in 292 (DFE timing bench). These sizes give the figures below.
DFE timing bench (benches/dfe_timing.py: the slice's DFE from a driven slicer input to the bus, 292 bits compared, 145 of them
ambiguous), tt / ss / ff / ss with doubled wire loads: no wrong bit of d or e. d and e settle 34.4 / 48.5 / 26.0 / 63.3 ps after
their latch clock and hold their bit until 277 / 289 / 271 / 302 ps; r changes 18.2 to 21.8 / 25.7 to 30.9 / 14.0 to 16.6 /
35.5 to 43.9 ps after ck rises; the smallest setup margin of d and e to the demux's sampling edge is 67.4 / 69.9 / 65.9 / 77.2 ps,
the smallest hold margin 112.6 / 107.0 / 116.1 / 98.0 ps.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss.
} -1200 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=h}
C {ipin.sym} -800 -960 0 0 {name=p2 lab=l}
C {ipin.sym} -800 -920 0 0 {name=p3 lab=sel}
C {ipin.sym} -800 -720 0 0 {name=p8 lab=ck}
C {ipin.sym} -800 -680 0 0 {name=p9 lab=ckb}
C {opin.sym} -800 -880 0 0 {name=p4 lab=d}
C {opin.sym} -800 -840 0 0 {name=p5 lab=e}
C {opin.sym} -800 -640 0 0 {name=p10 lab=r}
C {iopin.sym} -800 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -760 0 0 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=NSIP model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 200 0 0 0 {name=NSIN model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7_nfet.sym} 400 0 0 0 {name=NDHN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=h}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {asap7_pfet.sym} 600 0 0 0 {name=NDHP model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=h}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {asap7_nfet.sym} 800 0 0 0 {name=NDLN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=l}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {asap7_pfet.sym} 1000 0 0 0 {name=NDLP model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=d}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=l}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {asap7_nfet.sym} 1200 0 0 0 {name=NELN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=e}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=l}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {asap7_pfet.sym} 1400 0 0 0 {name=NELP model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=e}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=l}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {asap7_nfet.sym} 0 200 0 0 {name=NEHN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=e}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=h}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {asap7_pfet.sym} 200 200 0 0 {name=NEHP model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=e}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=h}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {asap7_pfet.sym} 400 200 0 0 {name=NRIP1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 420 170 0 0 {name=l53 lab=pr}
C {lab_pin.sym} 380 200 0 0 {name=l54 lab=d}
C {lab_pin.sym} 420 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l56 lab=vdd}
C {asap7_pfet.sym} 600 200 0 0 {name=NRIP2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 170 0 0 {name=l57 lab=xr}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 620 230 0 0 {name=l59 lab=pr}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=vdd}
C {asap7_nfet.sym} 800 200 0 0 {name=NRIN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 170 0 0 {name=l61 lab=xr}
C {lab_pin.sym} 780 200 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 820 230 0 0 {name=l63 lab=nr}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=vss}
C {asap7_nfet.sym} 1000 200 0 0 {name=NRIN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=nr}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=d}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}
C {asap7_pfet.sym} 1200 200 0 0 {name=NROP model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 170 0 0 {name=l69 lab=r}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=xr}
C {lab_pin.sym} 1220 230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=vdd}
C {asap7_nfet.sym} 1400 200 0 0 {name=NRON model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 170 0 0 {name=l73 lab=r}
C {lab_pin.sym} 1380 200 0 0 {name=l74 lab=xr}
C {lab_pin.sym} 1420 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l76 lab=vss}
C {asap7_pfet.sym} 0 400 0 0 {name=NRKP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l77 lab=pk}
C {lab_pin.sym} -20 400 0 0 {name=l78 lab=r}
C {lab_pin.sym} 20 430 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l80 lab=vdd}
C {asap7_pfet.sym} 200 400 0 0 {name=NRKP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l81 lab=xr}
C {lab_pin.sym} 180 400 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 220 430 0 0 {name=l83 lab=pk}
C {lab_pin.sym} 220 400 0 0 {name=l84 lab=vdd}
C {asap7_nfet.sym} 400 400 0 0 {name=NRKN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l85 lab=xr}
C {lab_pin.sym} 380 400 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 420 430 0 0 {name=l87 lab=nk}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=vss}
C {asap7_nfet.sym} 600 400 0 0 {name=NRKN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l89 lab=nk}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=r}
C {lab_pin.sym} 620 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 970 0 0 {name=l41 lab=selb}
C {lab_pin.sym} 0 1030 0 0 {name=l42 lab=vss}
C {capa.sym} 120 1000 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 120 970 0 0 {name=l43 lab=sel}
C {lab_pin.sym} 120 1030 0 0 {name=l44 lab=vss}
C {capa.sym} 240 1000 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 240 970 0 0 {name=l45 lab=d}
C {lab_pin.sym} 240 1030 0 0 {name=l46 lab=vss}
C {capa.sym} 360 1000 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 360 970 0 0 {name=l47 lab=h}
C {lab_pin.sym} 360 1030 0 0 {name=l48 lab=vss}
C {capa.sym} 480 1000 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 480 970 0 0 {name=l49 lab=l}
C {lab_pin.sym} 480 1030 0 0 {name=l50 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 600 970 0 0 {name=l51 lab=e}
C {lab_pin.sym} 600 1030 0 0 {name=l52 lab=vss}
C {capa.sym} 720 1000 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 720 970 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 720 1030 0 0 {name=l94 lab=vss}
C {capa.sym} 840 1000 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 840 970 0 0 {name=l95 lab=ckb}
C {lab_pin.sym} 840 1030 0 0 {name=l96 lab=vss}
C {capa.sym} 960 1000 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 960 970 0 0 {name=l97 lab=r}
C {lab_pin.sym} 960 1030 0 0 {name=l98 lab=vss}
C {capa.sym} 1080 1000 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1080 970 0 0 {name=l99 lab=xr}
C {lab_pin.sym} 1080 1030 0 0 {name=l100 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1200 970 0 0 {name=l101 lab=pr}
C {lab_pin.sym} 1200 1030 0 0 {name=l102 lab=vss}
C {capa.sym} 1320 1000 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1320 970 0 0 {name=l103 lab=nr}
C {lab_pin.sym} 1320 1030 0 0 {name=l104 lab=vss}
C {capa.sym} 1440 1000 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1440 970 0 0 {name=l105 lab=pk}
C {lab_pin.sym} 1440 1030 0 0 {name=l106 lab=vss}
C {capa.sym} 1560 1000 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 1560 970 0 0 {name=l107 lab=nk}
C {lab_pin.sym} 1560 1030 0 0 {name=l108 lab=vss}
