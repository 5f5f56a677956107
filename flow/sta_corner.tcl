# routed engine timed at one corner
foreach lib $::env(CAL_LIB) { read_liberty $lib }
read_db $::env(CAL_ODB)
read_spef $::env(CAL_SPEF)

# Read the SPEF again after the SDC, because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
read_spef $::env(CAL_SPEF)

# count drivers of loaded nets that the SPEF left out
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set missing 0
set counts {}
foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq ""} continue
    if {[string match "Found *" $name]} {
        lappend counts $name
        continue
    }
    set object [get_pins -quiet $name]
    if {$object eq ""} { set object [get_ports -quiet $name] }
    if {$object eq ""} {
        puts "unknown driver: $name"
        incr missing
        continue
    }
    # Outputs left open, such as an adder's unused carry, have no net and need no parasitics.
    set net [get_nets -quiet -of_objects $object]
    if {$net eq "" || $net eq "NULL"} continue
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        || [llength [get_ports -quiet -of_objects $net]]} {
        puts "no parasitics: $name"
        incr missing
    }
}

puts "corner $::env(CAL_CORNER)"
puts "loaded drivers without parasitics: $missing"
puts [join $counts "\n"]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
