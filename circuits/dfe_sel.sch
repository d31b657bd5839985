v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sel: speculative select of the loop-unrolled DFE, static CMOS transmission-gate multiplexer
d = sel ? h : l, e = sel ? l : h; h and l are the q outputs of the +alpha and -alpha dt_latch of this phase, sel is d of the previous phase.
Topology: NSIP/NSIN make selb. Four transmission gates: NDHN/NDHP pass h to d and NDLN/NDLP pass l to d; NELN/NELP pass l to e
and NEHN/NEHP pass h to e. The gate pair that conducts is chosen by sel/selb; d and e are driven by the latches' output drivers
(dt_latch's q inverter, 14/12 fins) through the gates, so d needs no buffer stage of its own and the selector draws almost nothing
from vdd (only selb's inverter).
Sizes (fins; as first drawn, measured in this check, not re-optimised):
- Transmission gates 6 + 6: keep the latch-to-d path short (h or l to d 5 ps at tt, 7.5 ps at ss) through the gate into d's load.
- NSIP/NSIN 3: selb inverter; it drives the four PMOS/NMOS gates on selb (24 fins).
Hand bench (an uncommitted ngspice deck of this block, schematic netlist): h and l from inverters like dt_latch's q stage; sel from another dfe_sel's d; each d with
3 cw_route, a demux2 input and the next dfe_sel's sel; each e with 2 cw_route and a demux2 input. Every input combination and
every single-input change gives the right d and e at tt, ss and ff.
Delays (50 % to 50 %): h/l to d 4.7 to 5.4 ps at tt, 6.9 to 7.8 ps at ss, 3.5 to 4.0 ps at ff; sel to d 12.6 to 14.7 ps at tt,
18.1 to 21.1 ps at ss, 9.3 to 10.9 ps at ff. At ss sel to d is over the 15 ps target: sel is itself a d net, passed through a
transmission gate and loaded by this selector's 24 fins of gate and selb's inverter, so its edge is slow; larger gates only trade
its load for their resistance (8+8 fins with an 8-fin inverter gave 16 to 18 ps at ss, 4+4 fins 20 to 23 ps). It costs no
window by the analysis of docs/design.md: the start of d's window is set by the h/l path (sel settled 62.5 ps before),
and a late sel only moves the end of the window later.
Supply about 0.3 uW at tt, 0.27 uW at ss, 0.37 uW at ff (selb inverter only) at one input change per 250 ps.
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss.
} -1200 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=h}
C {ipin.sym} -800 -960 0 0 {name=p2 lab=l}
C {ipin.sym} -800 -920 0 0 {name=p3 lab=sel}
C {opin.sym} -800 -880 0 0 {name=p4 lab=d}
C {opin.sym} -800 -840 0 0 {name=p5 lab=e}
C {iopin.sym} -800 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -760 0 0 {name=p7 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=NSIP model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 200 0 0 0 {name=NSIN model=nmos_lvt l=20n nfin=3}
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
