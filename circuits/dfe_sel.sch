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
} -200 -980 0 0 0.3 0.3 {}
T {Selector: d = sel ? h : l, e = sel ? l : h} 300 -260 0 0 0.4 0.4 {}
T {Retiming latch: r follows d while ck is high, holds while ck is low} 300 200 0 0 0.4 0.4 {}
T {Wire loads (one on every net but vdd and vss)} 0 900 0 0 0.4 0.4 {}
C {ipin.sym} 200 120 0 0 {name=p1 lab=h}
C {ipin.sym} 200 180 0 0 {name=p2 lab=l}
C {ipin.sym} -120 0 0 0 {name=p3 lab=sel}
C {ipin.sym} -120 -200 0 0 {name=p8 lab=ck}
C {ipin.sym} -120 -160 0 0 {name=p9 lab=ckb}
C {opin.sym} 760 -160 0 0 {name=p4 lab=d}
C {opin.sym} 1640 -160 0 0 {name=p5 lab=e}
C {opin.sym} 1080 760 0 0 {name=p10 lab=r}
C {iopin.sym} -120 -120 0 1 {name=p6 lab=vdd}
C {iopin.sym} -120 -80 0 1 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 -50 2 1 {name=NSIP model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 0 50 0 0 {name=NSIN model=nmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 320 0 0 0 {name=NDHN model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 600 0 0 1 {name=NDHP model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 760 0 0 0 {name=NDLN model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 1040 0 0 1 {name=NDLP model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 1200 0 0 0 {name=NELN model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 1480 0 0 1 {name=NELP model=pmos_lvt l=20n nfin=6}
C {asap7_nfet.sym} 1640 0 0 0 {name=NEHN model=nmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 1920 0 0 1 {name=NEHP model=pmos_lvt l=20n nfin=6}
C {asap7_pfet.sym} 400 400 2 1 {name=NRIP1 model=pmos_lvt l=20n nfin=5}
C {asap7_pfet.sym} 400 480 2 1 {name=NRIP2 model=pmos_lvt l=20n nfin=5}
C {asap7_nfet.sym} 400 560 0 0 {name=NRIN2 model=nmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 400 640 0 0 {name=NRIN1 model=nmos_lvt l=20n nfin=4}
C {asap7_pfet.sym} 800 470 2 1 {name=NROP model=pmos_lvt l=20n nfin=10}
C {asap7_nfet.sym} 800 570 0 0 {name=NRON model=nmos_lvt l=20n nfin=8}
C {asap7_pfet.sym} 1300 400 2 1 {name=NRKP1 model=pmos_lvt l=20n nfin=1}
C {asap7_pfet.sym} 1300 480 2 1 {name=NRKP2 model=pmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1300 560 0 0 {name=NRKN2 model=nmos_lvt l=20n nfin=1}
C {asap7_nfet.sym} 1300 640 0 0 {name=NRKN1 model=nmos_lvt l=20n nfin=1}
C {capa.sym} 20 1020 0 0 {name=C1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 1020 0 0 {name=C2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 1020 0 0 {name=C3 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1020 0 0 {name=C4 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 1020 0 0 {name=C5 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 1020 0 0 {name=C6 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 1020 0 0 {name=C7 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 20 1220 0 0 {name=C8 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 280 1220 0 0 {name=C9 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 540 1220 0 0 {name=C10 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 800 1220 0 0 {name=C11 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1060 1220 0 0 {name=C12 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1320 1220 0 0 {name=C13 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 1580 1220 0 0 {name=C14 m=1 value="'cw_local*wscale*cscale'"}
N -20 -50 -20 0 {lab=sel}
N -20 0 -20 50 {lab=sel}
N 20 -20 20 0 {lab=selb}
N 20 0 20 20 {lab=selb}
N 20 -50 40 -50 {lab=vdd}
N 40 -80 40 -50 {lab=vdd}
N 20 -80 40 -80 {lab=vdd}
N 20 50 40 50 {lab=vss}
N 40 50 40 80 {lab=vss}
N 20 80 40 80 {lab=vss}
N -120 0 -20 0 {lab=sel}
N 20 0 100 0 {lab=selb}
N 340 -60 340 -30 {lab=d}
N 340 -60 580 -60 {lab=d}
N 580 -60 580 -30 {lab=d}
N 340 30 340 60 {lab=h}
N 340 60 460 60 {lab=h}
N 460 60 580 60 {lab=h}
N 580 30 580 60 {lab=h}
N 340 0 360 0 {lab=vss}
N 560 0 580 0 {lab=vdd}
N 780 -60 780 -30 {lab=d}
N 780 -60 1020 -60 {lab=d}
N 1020 -60 1020 -30 {lab=d}
N 780 30 780 60 {lab=l}
N 780 60 900 60 {lab=l}
N 900 60 1020 60 {lab=l}
N 1020 30 1020 60 {lab=l}
N 780 0 800 0 {lab=vss}
N 1000 0 1020 0 {lab=vdd}
N 1220 -60 1220 -30 {lab=e}
N 1220 -60 1460 -60 {lab=e}
N 1460 -60 1460 -30 {lab=e}
N 1220 30 1220 60 {lab=l}
N 1220 60 1340 60 {lab=l}
N 1340 60 1460 60 {lab=l}
N 1460 30 1460 60 {lab=l}
N 1220 0 1240 0 {lab=vss}
N 1440 0 1460 0 {lab=vdd}
N 1660 -60 1660 -30 {lab=e}
N 1660 -60 1900 -60 {lab=e}
N 1900 -60 1900 -30 {lab=e}
N 1660 30 1660 60 {lab=h}
N 1660 60 1780 60 {lab=h}
N 1780 60 1900 60 {lab=h}
N 1900 30 1900 60 {lab=h}
N 1660 0 1680 0 {lab=vss}
N 1880 0 1900 0 {lab=vdd}
N 580 -60 680 -60 {lab=d}
N 680 -60 780 -60 {lab=d}
N 1460 -60 1560 -60 {lab=e}
N 1560 -60 1660 -60 {lab=e}
N 460 60 460 120 {lab=h}
N 460 120 1780 120 {lab=h}
N 1780 60 1780 120 {lab=h}
N 900 60 900 180 {lab=l}
N 900 180 1340 180 {lab=l}
N 1340 60 1340 180 {lab=l}
N 200 120 460 120 {lab=h}
N 200 180 400 180 {lab=l}
N 400 180 900 180 {lab=l}
N 680 -160 680 -60 {lab=d}
N 680 -160 760 -160 {lab=d}
N 1560 -160 1560 -60 {lab=e}
N 1560 -160 1640 -160 {lab=e}
N 420 400 440 400 {lab=vdd}
N 440 370 440 400 {lab=vdd}
N 420 370 440 370 {lab=vdd}
N 420 640 440 640 {lab=vss}
N 440 640 440 670 {lab=vss}
N 420 670 440 670 {lab=vss}
N 420 480 440 480 {lab=vdd}
N 420 560 440 560 {lab=vss}
N 420 430 420 440 {lab=pr}
N 420 440 420 450 {lab=pr}
N 420 590 420 600 {lab=nr}
N 420 600 420 610 {lab=nr}
N 420 510 420 520 {lab=xr}
N 420 520 420 530 {lab=xr}
N 320 400 380 400 {lab=d}
N 320 400 320 520 {lab=d}
N 320 520 320 640 {lab=d}
N 320 640 380 640 {lab=d}
N 280 520 320 520 {lab=d}
N 780 470 780 520 {lab=xr}
N 780 520 780 570 {lab=xr}
N 820 500 820 520 {lab=r}
N 820 520 820 540 {lab=r}
N 820 470 840 470 {lab=vdd}
N 840 440 840 470 {lab=vdd}
N 820 440 840 440 {lab=vdd}
N 820 570 840 570 {lab=vss}
N 840 570 840 600 {lab=vss}
N 820 600 840 600 {lab=vss}
N 1320 400 1340 400 {lab=vdd}
N 1340 370 1340 400 {lab=vdd}
N 1320 370 1340 370 {lab=vdd}
N 1320 640 1340 640 {lab=vss}
N 1340 640 1340 670 {lab=vss}
N 1320 670 1340 670 {lab=vss}
N 1320 480 1340 480 {lab=vdd}
N 1320 560 1340 560 {lab=vss}
N 1320 430 1320 440 {lab=pk}
N 1320 440 1320 450 {lab=pk}
N 1320 590 1320 600 {lab=nk}
N 1320 600 1320 610 {lab=nk}
N 1320 510 1320 520 {lab=xr}
N 1320 520 1320 530 {lab=xr}
N 1220 400 1280 400 {lab=r}
N 1220 400 1220 520 {lab=r}
N 1220 520 1220 640 {lab=r}
N 1220 640 1280 640 {lab=r}
N 420 520 600 520 {lab=xr}
N 600 520 700 520 {lab=xr}
N 700 520 780 520 {lab=xr}
N 820 520 1000 520 {lab=r}
N 1000 520 1220 520 {lab=r}
N 1320 520 1440 520 {lab=xr}
N 1440 300 1440 520 {lab=xr}
N 600 300 1440 300 {lab=xr}
N 600 300 600 520 {lab=xr}
N 1000 520 1000 760 {lab=r}
N 1000 760 1080 760 {lab=r}
C {lab_pin.sym} 20 -80 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 2 0 {name=l3 sig_type=std_logic lab=selb}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 0 2 0 {name=l5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 360 0 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1060 0 2 0 {name=l9 sig_type=std_logic lab=sel}
C {lab_pin.sym} 800 0 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1500 0 2 0 {name=l13 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1240 0 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1940 0 2 0 {name=l17 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1680 0 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 370 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 670 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 480 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 560 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 440 0 0 {name=l24 sig_type=std_logic lab=pr}
C {lab_wire.sym} 420 600 0 0 {name=l25 sig_type=std_logic lab=nr}
C {lab_pin.sym} 380 480 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 560 0 0 {name=l27 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 520 0 0 {name=l28 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 440 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 3 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 370 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 670 3 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 480 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 560 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1320 440 0 0 {name=l35 sig_type=std_logic lab=pk}
C {lab_wire.sym} 1320 600 0 0 {name=l36 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1280 480 0 0 {name=l37 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 560 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 700 520 0 0 {name=l39 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 990 1 0 {name=l40 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 1050 3 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 990 1 0 {name=l42 sig_type=std_logic lab=sel}
C {lab_pin.sym} 280 1050 3 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 990 1 0 {name=l44 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 1050 3 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 990 1 0 {name=l46 sig_type=std_logic lab=h}
C {lab_pin.sym} 800 1050 3 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 990 1 0 {name=l48 sig_type=std_logic lab=l}
C {lab_pin.sym} 1060 1050 3 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 990 1 0 {name=l50 sig_type=std_logic lab=e}
C {lab_pin.sym} 1320 1050 3 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 990 1 0 {name=l52 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 1050 3 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1190 1 0 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 1250 3 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1190 1 0 {name=l56 sig_type=std_logic lab=r}
C {lab_pin.sym} 280 1250 3 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1190 1 0 {name=l58 sig_type=std_logic lab=xr}
C {lab_pin.sym} 540 1250 3 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1190 1 0 {name=l60 sig_type=std_logic lab=pr}
C {lab_pin.sym} 800 1250 3 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1190 1 0 {name=l62 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1060 1250 3 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1190 1 0 {name=l64 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1320 1250 3 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1190 1 0 {name=l66 sig_type=std_logic lab=nk}
C {lab_pin.sym} 1580 1250 3 0 {name=l67 sig_type=std_logic lab=vss}
