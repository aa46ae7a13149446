# Timing of the routed sequencer at one corner, with only that corner's Liberty loaded
# openroad -no_init -exit flow/slack.tcl, with ESCLI_CORNER, ESCLI_LIBERTY, ESCLI_RESULTS,
# ESCLI_SDC and ESCLI_REPORT set

set corner $::env(ESCLI_CORNER)
set results $::env(ESCLI_RESULTS)
set report $::env(ESCLI_REPORT)

# DECIDED's clear of SAMPLE and STROBE runs through reset pins
sta::set_preset_clr_arcs_enabled 1

read_db $results/6_final.odb
read_liberty $::env(ESCLI_LIBERTY)
set ::escli_corner $corner
read_sdc $::env(ESCLI_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(ESCLI_LIBERTY)"
close $out

report_parasitic_annotation -report_unannotated >> $report
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report

# clear chain
# The SDC's DECIDED high time holds only while the shortest path from DECIDED to STROBE,
# plus the comparators' reset, is at least as long.
set chain_paths [find_timing_paths -unconstrained -path_delay min \
  -from [get_ports decided] -to [get_ports strobe]]
if { [llength $chain_paths] != 1 } {
  error "no path from decided to strobe"
}
set arrival [sta::format_time [[lindex $chain_paths 0] data_arrival_time] 6]
report_checks -unconstrained -path_delay min -from [get_ports decided] -to [get_ports strobe] \
  -fields {slew cap} -digits 3 >> $report
set chain [expr { $arrival - $::decided_rise }]
set chain_slack [expr { $chain + $::comparator_reset - $::decided_high }]
set out [open $report a]
puts $out "clear chain [format %.4f $chain] plus reset [format %.4f $::comparator_reset]\
  against high time [format %.4f $::decided_high]"
puts $out "clear chain slack [format %.4f $chain_slack]"
close $out

report_check_types -min_pulse_width -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
