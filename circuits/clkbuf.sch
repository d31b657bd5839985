v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: local clock buffer, non-inverting: two static CMOS inverters (4 devices). One cell for every group: the six latch groups
(ck0, ck180, ck90, ck270, cka, ckab) and the four demux groups (cka2p, cka2n, ck2_n, ck2_p), one a group as in Stabaud blocks and ports.
Sizes for the latch groups, the heavy load: five dt_latch clock pins (9.85 / 6.99 fF for clk / clkb at tt, 8.92 / 6.25 at ss, 10.91 / 8.22 at ff:
benches/pi_lin.py, latch_clk_ff and latch_clkb_ff) plus six route loads, about 47 fF on ck0 at ss with the wires doubled.
- NI2 (P 96, N 64 fins): brings the edges to about 15 ps 20-80 % at ss with the wires doubled (14.79 / 14.30 ps in pi_lin, the figures
  below; 69.7 / 70.5 ps with the former 16/11 fins). The sweep of sizes that chose it ran from a script that the project does not keep,
  so its figures are left out: no kept run shows where between the two sizes the edges reach 15 ps.
- NI1 (P 20, N 14 fins): fan-out about 4.7 into NI2; it is the interpolator output's load, and the interpolator's output latch is sized
  for it (circuits/pi_slice.sch: its out_p edges 16.33 / 7.61 ps at ss in pi_lin).
- P/N ratio about 3/2 for equal rise and fall on ASAP7 LVT, so the duty cycle of the interpolator output is kept.
Figures (pi_lin under signoff sim, 2026-12-19, schematic netlists; five real dt_latch cells on the buffers, the check deck):
ck0 20-80 % rise / fall 10.11 / 9.96 ps at tt, 13.71 / 13.15 at ss, 8.27 / 8.20 at ff, 14.79 / 14.30 at ss with the wires doubled
(69.7 / 70.5 there with the former 4/3 and 16/11 fins); duty 49.70 / 49.64 / 49.73 / 49.13 %.
Power (the power budget, python/stabaud/budget.py, in the tt lane bench of the CI run of a8e04ab, 2026-12-20, schematic netlists, at the
lane's activity and trained codes): 115.3 / 115.4 uW for the ck0 / ck180 buffers, 112.9 / 113.0 for ck90 / ck270, 59.4 / 54.4 for cka /
ckab, and 104.1 uW for the four demux-group buffers together (6.5 fJ/bit). One cell is kept for the demux groups too, rather than a second
cell outside the blocks page; the DFE timing bench judges the demux's setup and hold on it (dfe_timing) and the lane carries data on it at
every corner.
benches/pi_lin.py measures the buffer's 20-80 % edges and duty cycle on ck0 at each corner (clkbuf_rise_ps, clkbuf_fall_ps, clkbuf_duty_pct).
Wire load: 'cw_local*wscale*cscale' on every net but vdd/vss (CW*).
} -180 -360 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 480 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 -120 0 1 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -50 2 1 {name=NI1P model=pmos_lvt l=20n nfin=20}
C {asap7_nfet.sym} 0 50 0 0 {name=NI1N model=nmos_lvt l=20n nfin=14}
C {asap7_pfet.sym} 320 -50 2 1 {name=NI2P model=pmos_lvt l=20n nfin=96}
C {asap7_nfet.sym} 320 50 0 0 {name=NI2N model=nmos_lvt l=20n nfin=64}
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
