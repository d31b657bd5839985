# Before the clock tree (PRE_CTS_TCL): the flow's port buffering put a buffer between the word clock's net and
# the clk_word output port. The tree builder takes that buffer for an existing clock buffer and skips the whole
# clk_word net (CTS-0105), which would leave its 846 registers on one unbuffered net. The port buffer is removed
# here, so the port hangs on the word clock's root net again, as synthesis left it.
proc stabaud_port_driver {net_name} {
  foreach pin [get_pins -of_objects [get_nets $net_name]] {
    if {[get_property $pin direction] eq "output"} { return $pin }
  }
  error "pre_cts.tcl: no driver of net $net_name"
}
set stabaud_drv [stabaud_port_driver clk_word]
set stabaud_inst [get_cells -of_objects $stabaud_drv]
set stabaud_ref [get_property $stabaud_inst ref_name]
if {[get_full_name $stabaud_drv] ne "u_deser.u_clk_word_buf/Y"} {
  if {![string match BUF* $stabaud_ref]} {
    error "pre_cts.tcl: clk_word is driven by [get_full_name $stabaud_drv] ($stabaud_ref), not a port buffer"
  }
  set stabaud_name [get_full_name $stabaud_inst]
  remove_buffers $stabaud_inst
  set stabaud_drv [stabaud_port_driver clk_word]
  if {[get_full_name $stabaud_drv] ne "u_deser.u_clk_word_buf/Y"} {
    error "pre_cts.tcl: after removing the port buffer clk_word is driven by [get_full_name $stabaud_drv]"
  }
  puts "pre_cts.tcl: removed port buffer $stabaud_name ($stabaud_ref) from clk_word"
}
