# One corner's timing of the routed logic, in an openroad session of its own (benches/flow.py runs it once for
# the slow and once for the fast corner). Environment:
#   STABAUD_CORNER  slow or fast (a name for the report only)
#   STABAUD_LIBS    that corner's Liberty files, and no other corner's
#   STABAUD_ODB     the routed design (6_final.odb)
#   STABAUD_SPEF    its extracted parasitics (6_final.spef, OpenRCX in the flow's final report)
#   STABAUD_SDC     the flow's SDC (flow/constraint.sdc), read with the clock tree built
# It prints the figures between the lines "stabaud_sta: begin CORNER" and "stabaud_sta: end CORNER", and those of
# the interpolator code outputs alone between "stabaud_sta: begin codes CORNER" and "stabaud_sta: end codes
# CORNER"; benches/flow.py reads them with python/stabaud/flow_reports.py.

foreach name {STABAUD_CORNER STABAUD_LIBS STABAUD_ODB STABAUD_SPEF STABAUD_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corner.tcl: $name is not set" }
}
foreach path [concat $::env(STABAUD_LIBS) [list $::env(STABAUD_ODB) $::env(STABAUD_SPEF) $::env(STABAUD_SDC)]] {
  if {![file readable $path]} { error "sta_corner.tcl: $path is missing" }
}

foreach lib $::env(STABAUD_LIBS) { read_liberty $lib }
read_db $::env(STABAUD_ODB)
# Parasitics before the SDC (its port delays count from the tree's mean clock arrival, measured on them) and
# again after it: a set_load read after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(STABAUD_SPEF)
set ::clock_tree_built 1
source $::env(STABAUD_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STABAUD_SPEF)

puts "stabaud_sta: begin $::env(STABAUD_CORNER)"
report_units
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
puts "stabaud_sta: end $::env(STABAUD_CORNER)"
# The interpolator code outputs alone: their worst setup and hold paths (their bound: flow/constraint.sdc).
puts "stabaud_sta: begin codes $::env(STABAUD_CORNER)"
report_units
report_checks -to [get_ports {pii[*] piq[*] pia[*]}] -path_delay max -digits 4 -format full_clock_expanded
report_checks -to [get_ports {pii[*] piq[*] pia[*]}] -path_delay min -digits 4 -format full_clock_expanded
puts "stabaud_sta: end codes $::env(STABAUD_CORNER)"
