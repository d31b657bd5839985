* ctle_ac: boost of the two-stage CTLE at 8 GHz over low frequency, at the lowest and highest Cs code
*
* Two copies of the chain, each with its own source, so that one AC run gives both codes:
*   chain a, code 0 (cs0..cs3 low); chain b, code 15 (cs0..cs3 high), the codes set through 1 kohm.
* Each chain: a differential AC source of 1 V (0.5 V a side, in antiphase) with 50 ohm a side, standing
* for the channel's far end (its common mode floats on 1 Gohm, so rx_term sets the pads' common mode);
* 150 fF on each pad for pad and ESD; rx_term; ctle; on the CTLE output nine dt_latch input ports (the
* slice's eight DFE latches and the adaptive sampler) with their refs at the output common mode (the
* mean of outp and outn through 2 x 100 kohm), and 10 x cw_route a side for the route to those nine
* latches and the driver.
* The latches' clocks are held as the slice has them at its heaviest instant: the four quadrature clocks
* are high half a period each, so at every instant two of the four phases (four DFE latches) have their
* clock high, and the adaptive sampler's may be high too. Five latches (xl*0 to xl*4: two phases and the
* adaptive sampler) are held with clk at vdd and clkb at vss, four in reset (clk at vss, clkb at vdd).
* Chain c measures what that load is: two more dt_latch, one with its clock held high and one in reset,
* each driven on inp by an AC source of 1 V at chain b's output common mode (inn and the references at that
* common mode, through a unity-gain VCVS from refb, the bench's, not the slice's); their input capacitance
* is -Im(I)/(2 pi f) at 8 GHz (cin_clk_high_ff, cin_reset_ff). Nine latches in reset, as this deck had them
* before, are the lightest load and the boost's optimistic side; against latches clocked at 4 GHz the five
* held high are the pessimistic side by 0.3 to 0.8 dB at code 15 (docs/failures.md, section The CTLE resized
* for the heavier latches).
* H(f) = (v(outp) - v(outn)) / (v(pad_p) - v(pad_n)): the CTLE from its input pads to the slicer input,
* rx_term and all loads included (the pads' own pole belongs to the channel, which carries them).
* Boost = 20 log10(|H(8 GHz)| / |H(0.8 MHz)|). The sweep runs from 0.8 MHz to 80 GHz, exactly five decades
* at 50 points a decade: ngspice spreads a sweep's points evenly (in log frequency) from its start to its
* stop, so only a whole number of 50ths of a decade puts 8 GHz on a point (point 200; a sweep to 32 GHz put
* point 200 at 8.03 GHz). No measure here can fail (find at a swept point, max over the sweep).
*
* Chain b's CTLE has a supply of its own (vctleb, at vdd), so that the operating point gives the two
* stages' current and power alone (rx_term's divider and the latches stay on vdd).
*
* Figures besides the boost (all from this run):
* - operating point, chain b (the DC point is the same at every code): each stage's tail device NT1 (the
*   p side; NT2 is its mirror image): tail1_* for the first stage, tail2_* for the second, vds_mv its
*   drain voltage (its source is vss), vdsat_mv BSIM-CMG's saturation voltage (the OSDI model's operating
*   point variable vdssat), ua its drain current; tail_margin_mv the least vds - vdsat of the four tails;
*   mid_cm_mv and out_cm_mv the common mode between the stages and at the output; ctle_ua and power_mw
*   the two stages' supply current and power;
* - cin_clk_high_ff, cin_reset_ff: chain c's latch input capacitance at 8 GHz (im_cin_high and im_cin_reset
*   are the imaginary parts of the two sources' currents it is computed from);
* - bw_lowest_ghz, bw_highest_ghz: the highest frequency at which |H| is within 3 dB of its largest value
*   over the sweep (at code 0 that largest value is the low-frequency gain), interpolated between the
*   two swept points around it in dB against log frequency; fpeak_highest_ghz: the frequency of the
*   largest |H| at code 15, a parabola through the largest point and its two neighbours in dB against
*   log frequency. These come from loops over the swept points, not from meas, so none can fail and
*   leave an old value; where |H| is still within 3 dB of its largest value at the sweep's end
*   (80 GHz), or the largest value lies at an end of the sweep, the deck prints a note in place of
*   that figure.
.include circuits/ctle.spice

vdd vdd 0 {vdd}

* ---- chain a: code 0
vsap srcap cma dc 0 ac 0.5
vsan srcan cma dc 0 ac 0.5 180
rcma cma 0 1g
rsap srcap pada_p 50
rsan srcan pada_n 50
cpadap pada_p 0 150f
cpadan pada_n 0 150f
rca0 csa0 0 1k
rca1 csa1 0 1k
rca2 csa2 0 1k
rca3 csa3 0 1k
xterma pada_p pada_n vdd 0 rx_term
xctlea pada_p pada_n oa_p oa_n csa0 csa1 csa2 csa3 vdd 0 ctle
cwap oa_p 0 {10*cw_route*wscale*cscale}
cwan oa_n 0 {10*cw_route*wscale*cscale}
rrefap oa_p refa 100k
rrefan oa_n refa 100k
xla0 oa_p oa_n refa refa vdd 0 qa0 qba0 vdd 0 dt_latch
xla1 oa_p oa_n refa refa vdd 0 qa1 qba1 vdd 0 dt_latch
xla2 oa_p oa_n refa refa vdd 0 qa2 qba2 vdd 0 dt_latch
xla3 oa_p oa_n refa refa vdd 0 qa3 qba3 vdd 0 dt_latch
xla4 oa_p oa_n refa refa vdd 0 qa4 qba4 vdd 0 dt_latch
xla5 oa_p oa_n refa refa 0 vdd qa5 qba5 vdd 0 dt_latch
xla6 oa_p oa_n refa refa 0 vdd qa6 qba6 vdd 0 dt_latch
xla7 oa_p oa_n refa refa 0 vdd qa7 qba7 vdd 0 dt_latch
xla8 oa_p oa_n refa refa 0 vdd qa8 qba8 vdd 0 dt_latch

* ---- chain b: code 15
vsbp srcbp cmb dc 0 ac 0.5
vsbn srcbn cmb dc 0 ac 0.5 180
rcmb cmb 0 1g
rsbp srcbp padb_p 50
rsbn srcbn padb_n 50
cpadbp padb_p 0 150f
cpadbn padb_n 0 150f
rcb0 csb0 vdd 1k
rcb1 csb1 vdd 1k
rcb2 csb2 vdd 1k
rcb3 csb3 vdd 1k
xtermb padb_p padb_n vdd 0 rx_term
vctleb vddcb 0 {vdd}
xctleb padb_p padb_n ob_p ob_n csb0 csb1 csb2 csb3 vddcb 0 ctle
cwbp ob_p 0 {10*cw_route*wscale*cscale}
cwbn ob_n 0 {10*cw_route*wscale*cscale}
rrefbp ob_p refb 100k
rrefbn ob_n refb 100k
xlb0 ob_p ob_n refb refb vdd 0 qb0 qbb0 vdd 0 dt_latch
xlb1 ob_p ob_n refb refb vdd 0 qb1 qbb1 vdd 0 dt_latch
xlb2 ob_p ob_n refb refb vdd 0 qb2 qbb2 vdd 0 dt_latch
xlb3 ob_p ob_n refb refb vdd 0 qb3 qbb3 vdd 0 dt_latch
xlb4 ob_p ob_n refb refb vdd 0 qb4 qbb4 vdd 0 dt_latch
xlb5 ob_p ob_n refb refb 0 vdd qb5 qbb5 vdd 0 dt_latch
xlb6 ob_p ob_n refb refb 0 vdd qb6 qbb6 vdd 0 dt_latch
xlb7 ob_p ob_n refb refb 0 vdd qb7 qbb7 vdd 0 dt_latch
xlb8 ob_p ob_n refb refb 0 vdd qb8 qbb8 vdd 0 dt_latch

* ---- chain c: one latch input with the clock held high, one in reset
ecmc cmc 0 refb 0 1
vcinh pch cmc dc 0 ac 1
xlch pch cmc cmc cmc vdd 0 qch qbch vdd 0 dt_latch
vcinr pcr cmc dc 0 ac 1
xlcr pcr cmc cmc cmc 0 vdd qcr qbcr vdd 0 dt_latch

.control
* ---- operating point (chain b)
op
let tail1_vds_mv = 1e3 * v(xctleb.x1.srcp)
let tail1_vdsat_mv = 1e3 * @n.xctleb.x1.nt1[vdssat]
let tail1_ua = 1e6 * @n.xctleb.x1.nt1[ids]
let tail2_vds_mv = 1e3 * v(xctleb.x2.srcp)
let tail2_vdsat_mv = 1e3 * @n.xctleb.x2.nt1[vdssat]
let tail2_ua = 1e6 * @n.xctleb.x2.nt1[ids]
let m1p = v(xctleb.x1.srcp) - @n.xctleb.x1.nt1[vdssat]
let m1n = v(xctleb.x1.srcn) - @n.xctleb.x1.nt2[vdssat]
let m2p = v(xctleb.x2.srcp) - @n.xctleb.x2.nt1[vdssat]
let m2n = v(xctleb.x2.srcn) - @n.xctleb.x2.nt2[vdssat]
let tail_margin_mv = 1e3 * m1p
if m1n * 1e3 lt tail_margin_mv
  let tail_margin_mv = 1e3 * m1n
end
if m2p * 1e3 lt tail_margin_mv
  let tail_margin_mv = 1e3 * m2p
end
if m2n * 1e3 lt tail_margin_mv
  let tail_margin_mv = 1e3 * m2n
end
let mid_cm_mv = 1e3 * (v(xctleb.midp) + v(xctleb.midn)) / 2
let out_cm_mv = 1e3 * (v(ob_p) + v(ob_n)) / 2
let ctle_ua = -1e6 * i(vctleb)
let power_mw = -1e3 * i(vctleb) * v(vddcb)
print tail1_vds_mv
print tail1_vdsat_mv
print tail1_ua
print tail2_vds_mv
print tail2_vdsat_mv
print tail2_ua
print tail_margin_mv
print mid_cm_mv
print out_cm_mv
print ctle_ua
print power_mw
* ---- AC
ac dec 50 0.8e6 80e9
let ha = abs((v(oa_p) - v(oa_n)) / (v(pada_p) - v(pada_n)))
let hb = abs((v(ob_p) - v(ob_n)) / (v(padb_p) - v(padb_n)))
meas ac lo_lowest find ha at=0.8e6
meas ac at8g_lowest find ha at=8e9
meas ac peak_lowest max ha
meas ac lo_highest find hb at=0.8e6
meas ac at8g_highest find hb at=8e9
meas ac peak_highest max hb
let dc_gain_lowest_db = 20*log10(lo_lowest)
let gain_8g_lowest_db = 20*log10(at8g_lowest)
let peak_gain_lowest_db = 20*log10(peak_lowest)
let dc_gain_highest_db = 20*log10(lo_highest)
let gain_8g_highest_db = 20*log10(at8g_highest)
let peak_gain_highest_db = 20*log10(peak_highest)
let boost_lowest_db = 20*log10(at8g_lowest / lo_lowest)
let boost_highest_db = 20*log10(at8g_highest / lo_highest)
print dc_gain_lowest_db gain_8g_lowest_db peak_gain_lowest_db
print dc_gain_highest_db gain_8g_highest_db peak_gain_highest_db
print boost_lowest_db
print boost_highest_db
* ---- the latch's input capacitance at 8 GHz (chain c): I = j 2 pi f C V flows out of the source's + node
let imch = imag(i(vcinh))
let imcr = imag(i(vcinr))
meas ac im_cin_high find imch at=8e9
meas ac im_cin_reset find imcr at=8e9
let cin_clk_high_ff = -1e15 * im_cin_high / (2*pi*8e9)
let cin_reset_ff = -1e15 * im_cin_reset / (2*pi*8e9)
print cin_clk_high_ff
print cin_reset_ff
* ---- bandwidth and peak: loops over the swept points (names kept clear of ngspice's constants)
let fsw = real(frequency)
let nsw = length(fsw)
* code 0: the highest point within 3 dB of the largest |H|
let hmax = vecmax(ha)
let kbw = nsw - 1
while kbw > 0
  if ha[kbw] ge hmax / sqrt(2)
    break
  end
  let kbw = kbw - 1
end
if kbw lt nsw - 1
  let kup = kbw + 1
  let lfbw = log10(fsw[kbw]) + (log10(fsw[kup]) - log10(fsw[kbw])) * log10(ha[kbw] * sqrt(2) / hmax) / log10(ha[kbw] / ha[kup])
  let bw_lowest_ghz = 10^lfbw / 1e9
  print bw_lowest_ghz
else
  echo note: code 0 is within 3 dB of its largest gain at the end of the sweep, no bw_lowest_ghz
end
* code 15: the same, and the frequency of the largest |H|
let hmax = vecmax(hb)
let kbw = nsw - 1
while kbw > 0
  if hb[kbw] ge hmax / sqrt(2)
    break
  end
  let kbw = kbw - 1
end
if kbw lt nsw - 1
  let kup = kbw + 1
  let lfbw = log10(fsw[kbw]) + (log10(fsw[kup]) - log10(fsw[kbw])) * log10(hb[kbw] * sqrt(2) / hmax) / log10(hb[kbw] / hb[kup])
  let bw_highest_ghz = 10^lfbw / 1e9
  print bw_highest_ghz
else
  echo note: code 15 is within 3 dB of its largest gain at the end of the sweep, no bw_highest_ghz
end
let kpk = 0
while kpk < nsw - 1
  if hb[kpk] ge hmax
    break
  end
  let kpk = kpk + 1
end
if kpk gt 0 and kpk lt nsw - 1
  let klo = kpk - 1
  let khi = kpk + 1
  let ylo = 20*log10(hb[klo])
  let ymid = 20*log10(hb[kpk])
  let yhi = 20*log10(hb[khi])
  let dpk = 0
  if ylo - 2*ymid + yhi lt 0
    let dpk = 0.5 * (ylo - yhi) / (ylo - 2*ymid + yhi)
  end
  let lfpk = log10(fsw[kpk]) + dpk * (log10(fsw[khi]) - log10(fsw[kpk]))
  let fpeak_highest_ghz = 10^lfpk / 1e9
  print fpeak_highest_ghz
else
  echo note: the largest gain at code 15 lies at an end of the sweep, no fpeak_highest_ghz
end
.endc
.end
