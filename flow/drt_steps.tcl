# The detailed router's passes (POST_DETAIL_ROUTE_TCL; DETAILED_ROUTE_ARGS in flow/config.mk starts the router
# with -single_step_dr, which reads the design, runs pin access and track assignment, and routes nothing).
# The passes are the router's own schedule (OpenROAD drt, FlexDR.cpp strategy(): clip size, offset, maze
# iterations, DRC cost, marker cost, fixed-shape cost, marker decay, rip-up mode 0 DRC / 1 ALL / 2 NEARDRC,
# follow guides) without its passes 1 and 2, which rip up and reroute every net of every clip that holds a
# violation: after pass 0 nearly every clip holds one (flow/config.mk gives the run). The passes after pass 0
# rip up the nets of each violation only. The passes stop when no violation is left, as the router's own do.
set stabaud_cost 8
set stabaud_marker 32
set stabaud_schedule [list \
  [list 7  0  3 $stabaud_cost 0 $stabaud_cost 0.95 1 1]]
foreach {offset drc fixed} {
   0 1 2  -1 1 2  -2 1 2  -3 1 2  -4 1 2  -5 1 2  -6 1 2
   0 2 3  -1 2 3  -2 2 3  -3 2 3  -4 2 3  -5 2 4  -6 2 4
   0 4 4  -1 4 4  -2 4 10  -3 4 10  -4 4 10  -6 4 10
} {
  lappend stabaud_schedule [list 7 $offset 8 [expr {$drc * $stabaud_cost}] $stabaud_marker \
    [expr {$fixed * $stabaud_cost}] 0.95 0 0]
}
set stabaud_pass 0
foreach stabaud_args $stabaud_schedule {
  puts "drt_steps.tcl: pass $stabaud_pass: [join $stabaud_args { }]"
  drt::detailed_route_step_drt {*}$stabaud_args
  incr stabaud_pass
  if {[detailed_route_num_drvs] == 0} { break }
}
drt::step_end
puts "drt_steps.tcl: $stabaud_pass passes, [detailed_route_num_drvs] violations"
# The stock script's antenna repair after the route (SKIP_ANTENNA_REPAIR_POST_DRT = 1 keeps it from running on
# the unrouted design before these passes): diodes where a net breaks the antenna rule, then the router's own
# schedule over what changed, at most MAX_REPAIR_ANTENNAS_ITER_DRT times.
set stabaud_drt_args [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
  -output_maze $::env(RESULTS_DIR)/maze.log -or_seed $::env(OR_SEED) -verbose 1]
set stabaud_iter 0
while {$stabaud_iter < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) && [repair_antennas]} {
  detailed_route {*}$stabaud_drt_args
  incr stabaud_iter
}
