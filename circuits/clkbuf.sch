v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: local clock buffer, non-inverting: two static CMOS inverters (4 devices).
NI1 (P 4, N 3 fins): small input load on the interpolator output; fan-out about 4 into NI2.
NI2 (P 16, N 11 fins): drives five latch clock pins (their capacitance at each corner: benches/pi_lin.py, latch_clk_ff and latch_clkb_ff)
plus their routes (cw_route each).
P/N ratio 3/2 for equal rise and fall on ASAP7 LVT, so the duty cycle of the interpolator output is kept.
benches/pi_lin.py measures the buffer's 20-80 % edges and duty cycle on ck0 at each corner (clkbuf_rise_ps, clkbuf_fall_ps, clkbuf_duty_pct).
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss (CW*).
} -1200 -1600 0 0 0.3 0.3 {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=in}
C {opin.sym} -800 -960 0 0 {name=p2 lab=out}
C {iopin.sym} -800 -920 0 0 {name=p3 lab=vdd}
C {iopin.sym} -800 -880 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=NI1P model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7_nfet.sym} 200 0 0 0 {name=NI1N model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=NI2P model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {asap7_nfet.sym} 600 0 0 0 {name=NI2N model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {capa.sym} 120 300 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 120 270 0 0 {name=l19 lab=in}
C {lab_pin.sym} 120 330 0 0 {name=l20 lab=vss}
C {capa.sym} 240 300 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
C {lab_pin.sym} 240 270 0 0 {name=l21 lab=out}
C {lab_pin.sym} 240 330 0 0 {name=l22 lab=vss}
