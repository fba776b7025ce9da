# Routed timing at one library corner

set corner $::env(CONTROL_CORNER)

# Load the routed block and one library
read_db $::env(CONTROL_ODB)
read_liberty $::env(CONTROL_LIB)
set ::clock_tree_built 1
read_sdc $::env(CONTROL_SDC)
read_spef $::env(CONTROL_SPEF)

# Write the worst paths and the constraint check
set reports $::env(CONTROL_REPORTS)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
    > [file join $reports timing_$corner.rpt]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
    >> [file join $reports timing_$corner.rpt]
report_clock_skew >> [file join $reports timing_$corner.rpt]
set check_file [file join $reports check_$corner.rpt]
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops > $check_file

# Count the constraint warnings
set channel [open $check_file]
set warnings [regexp -all -line {^Warning} [read $channel]]
close $channel

# Print the worst slacks in ns
puts "corner $corner setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner $corner hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "corner $corner constraint_warnings $warnings"
