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
No transistors. Every net but vdd and vss carries cw_local.} -600 -900 0 0 0.3 0.3 {}
N -260 -360 -160 -360 {lab=inp}
N -160 -360 0 -360 {lab=inp}
N 400 -360 300 -360 {lab=inn}
N 300 -360 200 -360 {lab=inn}
N 0 -300 0 -240 {lab=vcm}
N 200 -300 200 -240 {lab=vcm}
N 0 -240 100 -240 {lab=vcm}
N 100 -240 200 -240 {lab=vcm}
N 200 -240 500 -240 {lab=vcm}
N 500 -240 650 -240 {lab=vcm}
N 650 -240 800 -240 {lab=vcm}
N 500 -240 500 -240 {lab=vcm}
C {ipin.sym} -260 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} 400 -360 0 1 {name=p2 lab=inn}
C {iopin.sym} -260 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -260 -440 0 0 {name=p4 lab=vss}
C {res.sym} 0 -330 0 0 {name=R1 m=1 value="'50*rscale'"}
C {res.sym} 200 -330 0 0 {name=R2 m=1 value="'50*rscale'"}
C {res.sym} 500 -270 0 0 {name=R3 m=1 value="'2000*rscale'"}
C {res.sym} 650 -210 0 0 {name=R4 m=1 value="'5000*rscale'"}
C {capa.sym} 800 -210 0 0 {name=C1 m=1 value="'1p*cscale'"}
C {lab_pin.sym} 500 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 650 -180 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 800 -180 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 100 -240 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {capa.sym} -160 -330 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} -160 -300 0 0 {name=l5 lab=vss}
C {capa.sym} 300 -330 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 300 -300 0 0 {name=l6 lab=vss}
C {capa.sym} 100 -210 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 100 -180 0 0 {name=l7 lab=vss}
