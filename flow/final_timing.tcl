# views and parasitics of the routed design
define_corners slow fast
foreach corner {slow fast} {
  foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $file
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# constraints
check_setup -verbose > $::env(REPORT_DIR)/check_setup.rpt

# slack at each corner
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $::env(REPORT_DIR)/${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $::env(REPORT_DIR)/${corner}_hold.rpt
}

# antennas
check_antennas -report_file $::env(REPORT_DIR)/antenna.rpt

# unrouted signal nets
# Nets with a single pin (unused adder outputs, clock tree dummy loads) carry no wire and are skipped.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
if { $unrouted == 0 && ![design_is_routed] } {
  error "no net without a wire, yet the database reports the design unrouted"
}
puts "unrouted nets: $unrouted"
