# stabaud_logic constraints for the OpenROAD flow on ASAP7. Units are the kit's Liberty units: ps and fF.
#
# Clocks: ck2, the slice's 2 GHz bus clock (ck2_p), at its port; clk_word = ck2 / 4, made by deser's 2-bit
# counter (bit 1) and buffered by one cell (rtl/deser.sv, u_clk_word_buf) whose output drives every word-clock
# register and the clk_word port. Port delays count from each clock's mean arrival at its registers
# (at_mean_arrival, below): before the clock tree is built that is the clock itself, after it a reference pin; the
# flow sources this file again once the tree is built (flow/post_cts.tcl), and so does the bench.

source [expr {[info exists ::env(SIGNOFF_SDC_TCL)] ? $::env(SIGNOFF_SDC_TCL) : [error "SIGNOFF_SDC_TCL is not set (flow/Makefile and benches/flow.py set it to the sdc.tcl of the signoff command)"]}]

current_design stabaud_logic

# ---- clocks
# 2 GHz: the bus clock from the slice's divider
create_clock -name ck2 -period 500 [get_ports ck2]
# 500 MHz word clock: divide by 4 from ck2 through deser's counter register; created on the buffer after the
# register, not on the register's own output (the tree builder is known to crash on that one)
create_generated_clock -name clk_word -source [get_ports ck2] -divide_by 4 \
  [get_pins {u_deser.u_clk_word_buf/Y}]

# On-chip variation: 5 % early and late on cell and net delays, at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ---- drive and load
# Every input is driven by a small gate of the slice or of the register port's host: BUFx2 (LVT, as the flow's
# cells), the platform's smallest buffer that the flow may use.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
# Each output drives one code input of the slice (a few fins of gate, under 1 fF) over a route of up to about
# 20 um (about 0.2 fF/um on the kit's middle layers): 5 fF.
set_load 5 [all_outputs]

# ---- the bus from the demux (d, e, a), launched by the slice's ck2
# The slice's demux groups change their outputs 125 ps (group A) and 250 ps (group B) after a ck2 rising edge
# (Stabaud design note, section The loop-unrolled DFE and its timing: group A stable 375 ps, group B 250 ps
# before the edge that registers the bus),
# plus the demux's clock to q. Assumed: the demux's clock to q at ss is under 50 ps (the retiming latch, a
# comparable clocked latch and inverter, measures 26 to 31 ps at ss, 44 ps at most with the wires doubled), and
# ck2 reaches the logic's port in step with the demux clocks (both from the same divider pair and buffers).
# Latest change: 250 + 50 = 300 ps = 0.6 of the period; earliest: 125 ps = 0.25 of the period (no clock to q
# credited).
set bus_in [get_ports {d[*] e[*] a[*]}]
set ck2_ref [at_mean_arrival ck2]
set_input_delay {*}$ck2_ref -max 300 $bus_in
set_input_delay {*}$ck2_ref -min 125 $bus_in

# ---- the register port (reg_we, reg_addr, reg_wdata in; reg_rdata out), synchronous to clk_word
# The host is clocked by the clk_word port. It launches the port's inputs 30 % of the period (600 ps) after
# clk_word's edge at the latest and holds them at least 50 ps after it; it takes reg_rdata (combinational from
# reg_addr: Stabaud logic, section Register map) with 30 % of the period (600 ps) of its own path and setup, and
# holds for 0 ps.
set cw_ref [at_mean_arrival clk_word]
set reg_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$cw_ref -max 600 $reg_in
set_input_delay {*}$cw_ref -min 50 $reg_in
# Outputs on clk_word. The DAC and CTLE codes to the slice (cs, alpha, dlev, dlev_neg) are quasi-static (a code
# moves at most once a word and the slice's DACs settle over many words), and the status outputs (done, failed,
# fail_step) go to the host with reg_rdata; all are constrained on clk_word so that none is left untimed: 600 ps
# of the period outside, 0 ps of hold.
set word_out [get_ports {reg_rdata[*] cs[*] alpha[*] dlev[*] dlev_neg done failed fail_step[*]}]
set_output_delay {*}$cw_ref -max 600 $word_out
set_output_delay {*}$cw_ref -min 0 $word_out
# The interpolator codes (pii, piq, pia): an interpolator takes a code only once three samples of its six pins, a
# period of its 4 GHz clock apart, agree, so the bits of a code may cross at different instants as long as they
# all cross within two periods (500 ps) of each other (Stabaud design note, section Clocks and phases). Bound
# here: every bit 0 to 400 ps after clk_word's mean arrival at the logic's registers (1600 ps of the 2000 ps
# period outside), at the slow and at the fast corner; the flow bench reads the worst setup and hold slack of
# these outputs alone (flow/sta_corner.tcl).
set pi_out [get_ports {pii[*] piq[*] pia[*]}]
set_output_delay {*}$cw_ref -max 1600 $pi_out
set_output_delay {*}$cw_ref -min 0 $pi_out
# The clk_word port is the clock itself (the host's clock); no data delay applies to it.

# ---- exceptions
# rst_n has no delay: it is asynchronous. It sets and clears only the reset synchronisers' registers
# (rtl/stabaud_logic.sv) and every register's reset through them; the synchronisers' outputs are timed.

# ck2 -> clk_word: deser's words (word_d, word_e, word_a) and the word-domain reset (rstw_n) change only at the
# ck2 edge where the counter goes from 3 to 0, the clk_word falling edge: two ck2 periods after the clk_word
# rising edge before it and two before the one after it (rtl/deser.sv, rtl/stabaud_logic.sv; tb_deser checks
# that the words change only at a clk_word falling edge). Setup: launch two ck2 periods before the capturing
# clk_word edge (-setup -start 2). Hold: the next change, two ck2 periods after the capturing edge, against that
# edge (-hold -start 3: three ck2 periods later than the default hold launch edge, which lies one ck2 period
# after the setup launch).
set_multicycle_path -setup -start 2 -from [get_clocks ck2] -to [get_clocks clk_word]
set_multicycle_path -hold -start 3 -from [get_clocks ck2] -to [get_clocks clk_word]
