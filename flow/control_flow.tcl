# Gain-step control flow and routed timing

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build control flow]
}

proc stop {message} {
    puts stderr "control_flow: $message"
    exit 1
}

proc need_file {path} {
    if {![file isfile $path]} {
        stop "missing [file tail $path] in [file dirname $path]"
    }
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "$name does not name a folder"
    }
}
set library_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set libraries [dict create \
    slow [file join $library_dir sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $library_dir sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner path} $libraries {
    need_file $path
}

# Start from an empty work folder
# The flow's make skips any step whose result is present, so old results would be timed.
file delete -force $work
file mkdir $work

# Run the stock flow
puts "control_flow: ORFS on ihp-sg13g2 in $work"
set log [file join $work flow.log]
set log_channel [open $log w]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
set pipe [open "|$command 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $log_channel $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "control_flow: $stage"
        flush stdout
    }
}
close $log_channel
if {[catch {close $pipe} message]} {
    stop "the flow failed, log in $log"
}

set results [file join $work results ihp-sg13g2 pribal_gain_control base]
set reports [file join $work reports ihp-sg13g2 pribal_gain_control base]
set logs [file join $work logs ihp-sg13g2 pribal_gain_control base]
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json]] {
    need_file $path
}

# Count routing violations from the metrics and the DRC report
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set metrics [read_text [file join $logs 5_2_route.json]]
set route_violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\": (\\d+)\[,\\n\\r \}]" $metrics -> count]} {
        stop "no $key in the detailed route's metrics"
    }
    puts "control_flow: $key $count"
    incr route_violations $count
}
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} $drc_report]
if {$listed > $route_violations} {
    set route_violations $listed
}
puts "control_flow: 5_route_drc.rpt lists $listed violations"

# Time the routed block with each library alone
set setup_slack {}
set hold_slack {}
dict for {corner path} $libraries {
    puts "control_flow: routed timing with the $corner library"
    set env(CONTROL_CORNER) $corner
    set env(CONTROL_ODB) $odb
    set env(CONTROL_SPEF) $spef
    set env(CONTROL_LIB) $path
    set env(CONTROL_SDC) [file join $root flow pribal_gain_control.sdc]
    set env(CONTROL_REPORTS) $work
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 \
            [file join $root flow time_routed.tcl] >$timing_log 2>@1}]} {
        stop "routed timing with the $corner library failed, log in $timing_log"
    }
    set output [read_text $timing_log]
    if {![regexp -line "^corner $corner setup_slack (-?\[0-9.\]+)\$" $output -> setup]
        || ![regexp -line "^corner $corner hold_slack (-?\[0-9.\]+)\$" $output -> hold]
        || ![regexp -line "^corner $corner constraint_warnings (\\d+)\$" $output -> warnings]} {
        stop "no slack figures from the $corner library, log in $timing_log"
    }
    if {$warnings != 0} {
        stop "$warnings constraint warnings with the $corner library, see check_$corner.rpt"
    }
    puts "control_flow: $corner setup slack $setup ns, hold slack $hold ns"
    lappend setup_slack $setup
    lappend hold_slack $hold
}

puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup_slack]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold_slack]"
puts "route_violations = $route_violations"
