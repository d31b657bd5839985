* ctle_ac: boost of the two-stage CTLE at 8 GHz over low frequency, at the lowest and highest Cs code
*
* Two copies of the chain, each with its own source, so that one AC run gives both codes:
*   chain a, code 0 (cs0..cs3 low); chain b, code 15 (cs0..cs3 high), the codes set through 1 kohm.
* Each chain: a differential AC source of 1 V (0.5 V a side, in antiphase) with 50 ohm a side, standing
* for the channel's far end (its common mode floats on 1 Gohm, so rx_term sets the pads' common mode);
* 150 fF on each pad for pad and ESD; rx_term; ctle; on the CTLE output nine dt_latch input ports (the
* slice's eight DFE latches and the adaptive sampler) with their refs at the output common mode (the
* mean of outp and outn through 2 x 100 kohm) and their clocks held low (clk at vss, clkb at vdd), and
* 10 x cw_route a side for the route to those nine latches and the driver.
* H(f) = (v(outp) - v(outn)) / (v(pad_p) - v(pad_n)): the CTLE from its input pads to the slicer input,
* rx_term and all loads included (the pads' own pole belongs to the channel, which carries them).
* Boost = 20 log10(|H(8 GHz)| / |H(0.8 MHz)|). The sweep starts at 0.8 MHz so that 8 GHz is one of its
* points; no measure here can fail (find at a swept point, max over the sweep).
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
xla0 oa_p oa_n refa refa 0 vdd qa0 qba0 vdd 0 dt_latch
xla1 oa_p oa_n refa refa 0 vdd qa1 qba1 vdd 0 dt_latch
xla2 oa_p oa_n refa refa 0 vdd qa2 qba2 vdd 0 dt_latch
xla3 oa_p oa_n refa refa 0 vdd qa3 qba3 vdd 0 dt_latch
xla4 oa_p oa_n refa refa 0 vdd qa4 qba4 vdd 0 dt_latch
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
xctleb padb_p padb_n ob_p ob_n csb0 csb1 csb2 csb3 vdd 0 ctle
cwbp ob_p 0 {10*cw_route*wscale*cscale}
cwbn ob_n 0 {10*cw_route*wscale*cscale}
rrefbp ob_p refb 100k
rrefbn ob_n refb 100k
xlb0 ob_p ob_n refb refb 0 vdd qb0 qbb0 vdd 0 dt_latch
xlb1 ob_p ob_n refb refb 0 vdd qb1 qbb1 vdd 0 dt_latch
xlb2 ob_p ob_n refb refb 0 vdd qb2 qbb2 vdd 0 dt_latch
xlb3 ob_p ob_n refb refb 0 vdd qb3 qbb3 vdd 0 dt_latch
xlb4 ob_p ob_n refb refb 0 vdd qb4 qbb4 vdd 0 dt_latch
xlb5 ob_p ob_n refb refb 0 vdd qb5 qbb5 vdd 0 dt_latch
xlb6 ob_p ob_n refb refb 0 vdd qb6 qbb6 vdd 0 dt_latch
xlb7 ob_p ob_n refb refb 0 vdd qb7 qbb7 vdd 0 dt_latch
xlb8 ob_p ob_n refb refb 0 vdd qb8 qbb8 vdd 0 dt_latch

.control
ac dec 50 0.8e6 32e9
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
.endc
.end
