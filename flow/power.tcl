# routed engine power from the bench's activity
foreach lib $::env(CAL_LIB) { read_liberty $lib }
read_db $::env(CAL_ODB)
read_spef $::env(CAL_SPEF)

# Read the SPEF again after the SDC, as the timing sessions do.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
read_spef $::env(CAL_SPEF)

# annotate the activity of one window
read_vcd -scope $::env(CAL_SCOPE) $::env(CAL_VCD)

puts "window $::env(CAL_WINDOW)"
puts "activity annotation"
report_activity_annotation
puts "power"
report_power -digits 4

# cell area of the netlist, well taps and fill left out
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    incr cells
}
puts [format "cell area %.2f um2 in %d cells" $area $cells]
