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
} -180 -360 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 480 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 -120 0 1 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -50 2 1 {name=NI1P model=pmos_lvt l=20n nfin=4}
C {asap7_nfet.sym} 0 50 0 0 {name=NI1N model=nmos_lvt l=20n nfin=3}
C {asap7_pfet.sym} 320 -50 2 1 {name=NI2P model=pmos_lvt l=20n nfin=16}
C {asap7_nfet.sym} 320 50 0 0 {name=NI2N model=nmos_lvt l=20n nfin=11}
C {capa.sym} 170 180 0 0 {name=CW1 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} -100 180 0 0 {name=CW2 m=1 value="'cw_local*wscale*cscale'"}
C {capa.sym} 420 180 0 0 {name=CW3 m=1 value="'cw_local*wscale*cscale'"}
N -20 -50 -20 0 {lab=in}
N -20 0 -20 50 {lab=in}
N 20 -20 20 0 {lab=mid}
N 20 0 20 20 {lab=mid}
N 20 -50 40 -50 {lab=vdd}
N 40 -80 40 -50 {lab=vdd}
N 20 -80 40 -80 {lab=vdd}
N 20 50 40 50 {lab=vss}
N 40 50 40 80 {lab=vss}
N 20 80 40 80 {lab=vss}
N 300 -50 300 0 {lab=mid}
N 300 0 300 50 {lab=mid}
N 340 -20 340 0 {lab=out}
N 340 0 340 20 {lab=out}
N 340 -50 360 -50 {lab=vdd}
N 360 -80 360 -50 {lab=vdd}
N 340 -80 360 -80 {lab=vdd}
N 340 50 360 50 {lab=vss}
N 360 50 360 80 {lab=vss}
N 340 80 360 80 {lab=vss}
N -160 0 -100 0 {lab=in}
N -100 0 -20 0 {lab=in}
N 20 0 80 0 {lab=mid}
N 80 0 170 0 {lab=mid}
N 170 0 300 0 {lab=mid}
N 340 0 420 0 {lab=out}
N 420 0 480 0 {lab=out}
N -100 0 -100 150 {lab=in}
N 170 0 170 150 {lab=mid}
N 420 0 420 150 {lab=out}
C {lab_pin.sym} 20 -80 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -80 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 80 3 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -100 210 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 210 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 210 3 0 {name=l8 sig_type=std_logic lab=vss}
