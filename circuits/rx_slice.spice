* rx_slice: the Stabaud receiver slice, pad to the 8-bit bus at 2 GHz. Hand-written SPICE above the leaf
* schematics (their netlists come from the build); the CTLE's two stages are in circuits/ctle.spice.
*
* Topology (docs/design.md gives the levels and the timing):
*   pads -> rx_term (50 ohm a side) -> ctle (two stages, one Cs code) -> slicer input slp/sln
*   slicer input -> eight dt_latch (phases 0-3 x {+alpha, -alpha}) and the adaptive dt_latch
*   rdac7 xdaca: +alpha (neg low); the -alpha latches take its outputs swapped. rdac7 xdacd: the adaptive
*     sampler's threshold (sign from dlev_neg)
*   pi_slice xpii (data I, code pii), xpiq (data Q, code piq = pii + 16 from the logic), xpia (adaptive, pia)
*   clkbuf from each interpolator output to its group: ck0 ck180 (data I), ck90 ck270 (data Q), cka ckab
*   latch phase k: phase 0 clk=ck0 clkb=ck180, 1 ck90/ck270, 2 ck180/ck0, 3 ck270/ck90, adaptive cka/ckab
*   dfe_sel of phase k: d = sel ? h : l, e = sel ? l : h, and r = d captured by a latch transparent while
*   phase k+1's clock is high; sel = r of phase k-1 (phase 0 takes phase 3's)
*   div2 from ck0/ck180: slave pair (moves at ck0 rising) and master pair qq (at ck0 falling, 125 ps ahead)
*   demux2, group A on the master pair: phases 0 and 1 (d and e) and the adaptive sampler;
*   group B on the slave pair: phases 2 and 3. Phase k's demux: q0 -> d_k, q1 -> d_(k+4)
*   ck2_p is the slave pair inverted: the deserialiser registers d0..d7 (eight consecutive bits, d0 the
*   earliest), e0..e7 and a0 a1 at its rising edge, when group A has been stable 375 ps and group B 250 ps.
*
* Wire loads: every net between blocks carries cw_route for each block that it reaches, the driver included
* (nets that reach only the CTLE's stages are loaded in ctle.spice).

.subckt rx_slice pad_p pad_n cki_p cki_n ckq_p ckq_n cs0 cs1 cs2 cs3
+ alpha0 alpha1 alpha2 alpha3 alpha4 alpha5 alpha6
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlev6 dlev_neg
+ pii0 pii1 pii2 pii3 pii4 pii5 piq0 piq1 piq2 piq3 piq4 piq5 pia0 pia1 pia2 pia3 pia4 pia5
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 a0 a1 ck2_p ck2_n vdd vss

* ---- front end
xterm pad_p pad_n vdd vss rx_term
xctle pad_p pad_n slp sln cs0 cs1 cs2 cs3 vdd vss ctle

* ---- threshold DACs: +alpha for the DFE latches, and the adaptive sampler's level
xdaca alpha0 alpha1 alpha2 alpha3 alpha4 alpha5 alpha6 vss alp aln vdd vss rdac7
xdacd dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlev6 dlev_neg dlp dln vdd vss rdac7

* ---- interpolators and their clock buffers
xpii cki_p cki_n ckq_p ckq_n pii0 pii1 pii2 pii3 pii4 pii5 pi_ip pi_in vdd vss pi_slice
xpiq cki_p cki_n ckq_p ckq_n piq0 piq1 piq2 piq3 piq4 piq5 pi_qp pi_qn vdd vss pi_slice
xpia cki_p cki_n ckq_p ckq_n pia0 pia1 pia2 pia3 pia4 pia5 pi_ap pi_an vdd vss pi_slice
xcb0 pi_ip ck0 vdd vss clkbuf
xcb180 pi_in ck180 vdd vss clkbuf
xcb90 pi_qp ck90 vdd vss clkbuf
xcb270 pi_qn ck270 vdd vss clkbuf
xcba pi_ap cka vdd vss clkbuf
xcbab pi_an ckab vdd vss clkbuf

* ---- the eight DFE latches (h: +alpha, l: -alpha) and the adaptive sampler
xlh0 slp sln alp aln ck0 ck180 h0 h0b vdd vss dt_latch
xll0 slp sln aln alp ck0 ck180 l0 l0b vdd vss dt_latch
xlh1 slp sln alp aln ck90 ck270 h1 h1b vdd vss dt_latch
xll1 slp sln aln alp ck90 ck270 l1 l1b vdd vss dt_latch
xlh2 slp sln alp aln ck180 ck0 h2 h2b vdd vss dt_latch
xll2 slp sln aln alp ck180 ck0 l2 l2b vdd vss dt_latch
xlh3 slp sln alp aln ck270 ck90 h3 h3b vdd vss dt_latch
xll3 slp sln aln alp ck270 ck90 l3 l3b vdd vss dt_latch
xlad slp sln dlp dln cka ckab ad adb vdd vss dt_latch

* ---- speculative selectors with their retiming latches: phase k's d is captured into r_k by a latch
* transparent while phase k+1's clock is high (ck = clock of phase k+1, ckb = its complement), and sel of
* phase k is r of phase k-1, so that no decision ripples through the ring
xsel0 h0 l0 sr3 ck90 ck270 sd0 se0 sr0 vdd vss dfe_sel
xsel1 h1 l1 sr0 ck180 ck0 sd1 se1 sr1 vdd vss dfe_sel
xsel2 h2 l2 sr1 ck270 ck90 sd2 se2 sr2 vdd vss dfe_sel
xsel3 h3 l3 sr2 ck0 ck180 sd3 se3 sr3 vdd vss dfe_sel

* ---- divider, demux clock buffers (group A: master pair; group B: slave pair, which is also ck2)
xdiv ck0 ck180 s2p s2n m2p m2n vdd vss div2
xcbap m2p cka2p vdd vss clkbuf
xcban m2n cka2n vdd vss clkbuf
xcbbp s2p ck2_n vdd vss clkbuf
xcbbn s2n ck2_p vdd vss clkbuf

* ---- demux: group A (ck_p = master), group B (ck_p = slave = ck2_n)
xdm0 sd0 cka2p cka2n d0 d4 vdd vss demux2
xdm1 sd1 cka2p cka2n d1 d5 vdd vss demux2
xem0 se0 cka2p cka2n e0 e4 vdd vss demux2
xem1 se1 cka2p cka2n e1 e5 vdd vss demux2
xdma ad cka2p cka2n a0 a1 vdd vss demux2
xdm2 sd2 ck2_n ck2_p d2 d6 vdd vss demux2
xdm3 sd3 ck2_n ck2_p d3 d7 vdd vss demux2
xem2 se2 ck2_n ck2_p e2 e6 vdd vss demux2
xem3 se3 ck2_n ck2_p e3 e7 vdd vss demux2

* ---- route wire loads: cw_route for each block that the net reaches
.param cwr = 'cw_route*wscale*cscale'
* pads: rx_term and the first CTLE stage
cw_pad_p pad_p vss '2*cwr'
cw_pad_n pad_n vss '2*cwr'
* slicer input: second CTLE stage and nine latches
cw_slp slp vss '10*cwr'
cw_sln sln vss '10*cwr'
* DAC outputs: +alpha reaches its DAC and eight latches, the adaptive level its DAC and one latch
cw_alp alp vss '9*cwr'
cw_aln aln vss '9*cwr'
cw_dlp dlp vss '2*cwr'
cw_dln dln vss '2*cwr'
* bench clocks: three interpolators
cw_cki_p cki_p vss '3*cwr'
cw_cki_n cki_n vss '3*cwr'
cw_ckq_p ckq_p vss '3*cwr'
cw_ckq_n ckq_n vss '3*cwr'
* interpolator outputs: interpolator and buffer
cw_pi_ip pi_ip vss '2*cwr'
cw_pi_in pi_in vss '2*cwr'
cw_pi_qp pi_qp vss '2*cwr'
cw_pi_qn pi_qn vss '2*cwr'
cw_pi_ap pi_ap vss '2*cwr'
cw_pi_an pi_an vss '2*cwr'
* latch clocks: ck0 and ck180 reach their buffer, four latches, the divider and two selectors' retiming
* latches (as ck and as ckb); ck90, ck270 a buffer, four latches and two selectors; the adaptive clocks a
* buffer and one latch
cw_ck0 ck0 vss '8*cwr'
cw_ck180 ck180 vss '8*cwr'
cw_ck90 ck90 vss '7*cwr'
cw_ck270 ck270 vss '7*cwr'
cw_cka cka vss '2*cwr'
cw_ckab ckab vss '2*cwr'
* latch outputs to the selectors (qb outputs reach only their latch)
cw_h0 h0 vss '2*cwr'
cw_l0 l0 vss '2*cwr'
cw_h1 h1 vss '2*cwr'
cw_l1 l1 vss '2*cwr'
cw_h2 h2 vss '2*cwr'
cw_l2 l2 vss '2*cwr'
cw_h3 h3 vss '2*cwr'
cw_l3 l3 vss '2*cwr'
cw_h0b h0b vss 'cwr'
cw_l0b l0b vss 'cwr'
cw_h1b h1b vss 'cwr'
cw_l1b l1b vss 'cwr'
cw_h2b h2b vss 'cwr'
cw_l2b l2b vss 'cwr'
cw_h3b h3b vss 'cwr'
cw_l3b l3b vss 'cwr'
cw_adb adb vss 'cwr'
* selector outputs: d reaches its selector (whose retiming latch takes it) and a demux; r its selector and
* the next selector; e its selector and a demux; the adaptive decision its latch and a demux
cw_sd0 sd0 vss '2*cwr'
cw_sd1 sd1 vss '2*cwr'
cw_sd2 sd2 vss '2*cwr'
cw_sd3 sd3 vss '2*cwr'
cw_sr0 sr0 vss '2*cwr'
cw_sr1 sr1 vss '2*cwr'
cw_sr2 sr2 vss '2*cwr'
cw_sr3 sr3 vss '2*cwr'
cw_se0 se0 vss '2*cwr'
cw_se1 se1 vss '2*cwr'
cw_se2 se2 vss '2*cwr'
cw_se3 se3 vss '2*cwr'
cw_ad ad vss '2*cwr'
* divider outputs: divider and buffer; demux clocks: buffer and five (group A) or four (group B) demux cells
cw_s2p s2p vss '2*cwr'
cw_s2n s2n vss '2*cwr'
cw_m2p m2p vss '2*cwr'
cw_m2n m2n vss '2*cwr'
cw_cka2p cka2p vss '6*cwr'
cw_cka2n cka2n vss '6*cwr'
cw_ck2_n ck2_n vss '5*cwr'
cw_ck2_p ck2_p vss '5*cwr'
* codes: each reaches one block (the CTLE's are loaded in ctle.spice)
cw_alpha0 alpha0 vss 'cwr'
cw_alpha1 alpha1 vss 'cwr'
cw_alpha2 alpha2 vss 'cwr'
cw_alpha3 alpha3 vss 'cwr'
cw_alpha4 alpha4 vss 'cwr'
cw_alpha5 alpha5 vss 'cwr'
cw_alpha6 alpha6 vss 'cwr'
cw_dlev0 dlev0 vss 'cwr'
cw_dlev1 dlev1 vss 'cwr'
cw_dlev2 dlev2 vss 'cwr'
cw_dlev3 dlev3 vss 'cwr'
cw_dlev4 dlev4 vss 'cwr'
cw_dlev5 dlev5 vss 'cwr'
cw_dlev6 dlev6 vss 'cwr'
cw_dlev_neg dlev_neg vss 'cwr'
cw_pii0 pii0 vss 'cwr'
cw_pii1 pii1 vss 'cwr'
cw_pii2 pii2 vss 'cwr'
cw_pii3 pii3 vss 'cwr'
cw_pii4 pii4 vss 'cwr'
cw_pii5 pii5 vss 'cwr'
cw_piq0 piq0 vss 'cwr'
cw_piq1 piq1 vss 'cwr'
cw_piq2 piq2 vss 'cwr'
cw_piq3 piq3 vss 'cwr'
cw_piq4 piq4 vss 'cwr'
cw_piq5 piq5 vss 'cwr'
cw_pia0 pia0 vss 'cwr'
cw_pia1 pia1 vss 'cwr'
cw_pia2 pia2 vss 'cwr'
cw_pia3 pia3 vss 'cwr'
cw_pia4 pia4 vss 'cwr'
cw_pia5 pia5 vss 'cwr'
* bus outputs: their demux (the deserialiser's input is the bench's load)
cw_d0 d0 vss 'cwr'
cw_d1 d1 vss 'cwr'
cw_d2 d2 vss 'cwr'
cw_d3 d3 vss 'cwr'
cw_d4 d4 vss 'cwr'
cw_d5 d5 vss 'cwr'
cw_d6 d6 vss 'cwr'
cw_d7 d7 vss 'cwr'
cw_e0 e0 vss 'cwr'
cw_e1 e1 vss 'cwr'
cw_e2 e2 vss 'cwr'
cw_e3 e3 vss 'cwr'
cw_e4 e4 vss 'cwr'
cw_e5 e5 vss 'cwr'
cw_e6 e6 vss 'cwr'
cw_e7 e7 vss 'cwr'
cw_a0 a0 vss 'cwr'
cw_a1 a1 vss 'cwr'
.ends rx_slice
