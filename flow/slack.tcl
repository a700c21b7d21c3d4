# Worst slacks of the routed sequencer at the slow and fast corners, with the SDC's derate

foreach name {SLACK_ODB SLACK_SPEF SLACK_SDC SLACK_SLOW_LIB SLACK_FAST_LIB SLACK_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "slack.tcl: $name is not set" }
}

define_corners slow fast
foreach lib $::env(SLACK_SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $::env(SLACK_FAST_LIB) { read_liberty -corner fast $lib }
read_db $::env(SLACK_ODB)

# Constraints, then parasitics
# The SPEF is read after the SDC because a load set later is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SLACK_SPEF)

set report [open $::env(SLACK_REPORT) w]
puts $report "# Written by flow/slack.tcl from [file tail $::env(SLACK_ODB)]; worst slacks in ns"
puts $report "registers [llength [all_registers]]"
puts $report "clocked_registers [llength [all_registers -clock [get_clocks clk]]]"
puts $report "clock_gate [get_property [get_cells clock_gate] ref_name]"
foreach corner {slow fast} {
    puts $report "corner $corner"
    puts $report [format "setup %.4f" [sta::worst_slack -max -scene $corner]]
    puts $report [format "hold %.4f" [sta::worst_slack -min -scene $corner]]
}
close $report

# Worst paths for the log
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 3 -fields {slew capacitance}
    report_checks -path_delay min -scenes $corner -group_path_count 3 -fields {slew capacitance}
}
