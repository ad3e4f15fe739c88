# Routed pll_ctrl at one library corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# constraint checks
check_setup -verbose

# worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# antennas on the routed nets
check_antennas

# cells and core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
set core [$block getCoreArea]
set microns [expr {double([$block getDbUnitsPerMicron])}]
puts "cell count $cells"
puts [format "core area %.1f" [expr {[$core dx] * [$core dy] / $microns / $microns}]]
