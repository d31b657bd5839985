v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: the receiver's input termination (Stabaud design note, section Data path levels).
Topology: 50 ohm from each pad (inp, inn) to a common-mode node vcm; vcm is decoupled to vss by 1 pF and
biased from vdd by a divider of 2 kohm (vdd to vcm) and 5 kohm (vcm to vss), 7 kohm in all.
Differential input resistance 100 ohm (50 ohm a side, spread with rscale): vcm is a virtual ground for the
differential signal. The 1 pF holds vcm for the common mode and filters supply noise from the divider
(arithmetic from the values: 20 ohm at 8 GHz; 1.43 kohm Thevenin with 1 pF, a pole at 111 MHz).
vcm = vdd x 5/7 (the ratio does not move with rscale); vcm is the input common mode of the first CTLE stage.
Divider current vdd / 7 kohm.
No transistors. Every net but vdd and vss carries cw_local.
} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vss}
C {res.sym} 0 -300 0 0 {name=R1 m=1 value="'50*rscale'"}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vcm}
C {res.sym} 150 -300 0 0 {name=R2 m=1 value="'50*rscale'"}
C {lab_pin.sym} 150 -330 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 150 -270 0 0 {name=l4 lab=vcm}
C {res.sym} 300 -300 0 0 {name=R3 m=1 value="'2000*rscale'"}
C {lab_pin.sym} 300 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l6 lab=vcm}
C {res.sym} 450 -300 0 0 {name=R4 m=1 value="'5000*rscale'"}
C {lab_pin.sym} 450 -330 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 450 -270 0 0 {name=l8 lab=vss}
C {capa.sym} 600 -300 0 0 {name=C1 m=1 value="'1p*cscale'"}
C {lab_pin.sym} 600 -330 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 600 -270 0 0 {name=l10 lab=vss}
C {capa.sym} 0 -100 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 0 -70 0 0 {name=l12 lab=vss}
C {capa.sym} 150 -100 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 150 -130 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 150 -70 0 0 {name=l14 lab=vss}
C {capa.sym} 300 -100 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 300 -130 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 300 -70 0 0 {name=l16 lab=vss}
