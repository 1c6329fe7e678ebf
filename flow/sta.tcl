set corner $::env(STA_CORNER)
set out $::env(STA_OUT)
set spef $out/controller_$corner.spef

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# parasitics of this corner
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(STA_RC_RULES)
write_spef $spef
read_spef $spef

# constraints
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# the sdc's port loads reach the timer only once the parasitics are read again
read_spef $spef
write_sdc -no_timestamp $out/applied_$corner.sdc

# size
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
set stream [open $out/size_$corner.txt w]
puts $stream "cells = $cells"
puts $stream "die_width_um = [format %.2f [expr {double([$die dx]) / $microns}]]"
puts $stream "die_height_um = [format %.2f [expr {double([$die dy]) / $microns}]]"
puts $stream "core_area_um2 = [format %.2f [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]"
close $stream

# reports
sta::redirect_file_begin $out/timing_$corner.rpt
puts "corner $corner: [file tail $::env(STA_LIBERTY)], [file tail $::env(STA_RC_RULES)]"
report_clock_properties
report_clock_latency

puts "\nderates"
set stream [open $out/applied_$corner.sdc]
foreach line [split [read $stream] "\n"] {
    if {[string match "set_timing_derate *" $line]} { puts $line }
}
close $stream

puts "\nlatch clock gate"
lassign [clock_gate_pins lclk] gate_clock gate_enable
report_checks -path_delay min_max -through $gate_enable -to [get_clocks clk] -format full_clock_expanded -digits 3

puts "\ncomparator input"
report_checks -path_delay min_max -from [get_ports cmp] -format full_clock_expanded -digits 3

puts "\nworst paths"
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_delay -min_delay -recovery -removal -min_pulse_width -max_slew -max_capacitance -violators
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
