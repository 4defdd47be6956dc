proc abort {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        puts stderr [exec tail -n 40 $log]
    }
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SETUP
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    abort "FLOW_HOME does not name the OpenROAD flow"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { abort "missing tool: $tool" }
}

set root [pwd]
set work [file join $root build flow]
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set results $work/results/ihp-sg13g2/wake_seq/base
set reports $work/reports/ihp-sg13g2/wake_seq/base
set logs $work/logs/ihp-sg13g2/wake_seq/base

file delete -force $work
file mkdir $work

# FLOW
# make runs in the work folder, so nothing is written beside the flow's own Makefile.
set start [clock seconds]
cd $work
set failed [catch {
    exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        NUM_CORES=2 finish >& $work/make.log
}]
cd $root
if {$failed} { abort "the flow stopped" $work/make.log }
puts "flow: [expr {[clock seconds] - $start}] s from synthesis to the final report"

foreach file {6_final.odb 6_final.spef} {
    if {![file exists $results/$file]} { abort "the flow wrote no $file" }
}

# ROUTING
# An empty report is the router's record of no violation, so the log must agree with it.
set report $reports/5_route_drc.rpt
if {![file exists $report]} { abort "the detailed router wrote no report" }
set violations [regexp -all -line {^\s*violation type:} [read_text $report]]

set log [read_text $logs/5_2_route.log]
if {![regexp {Complete detail routing} $log]} { abort "detailed routing did not complete" }
set counts [regexp -all -inline {Number of violations = (\d+)} $log]
if {[llength $counts] == 0} { abort "the routing log gives no violation count" }
if {[lindex $counts end] != $violations} {
    abort "the routing log ends at [lindex $counts end] violations, the report lists $violations"
}

# TIMING
set env(TIMING_RESULTS) $results
set env(TIMING_SDC) $root/flow/wake_seq.sdc
set corners [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

set setup {}
set hold {}
dict for {corner liberty} $corners {
    set env(TIMING_LIBERTY) $liberty
    set log $work/timing_$corner.log
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl >& $log}]} {
        abort "timing at $corner stopped" $log
    }
    if {![regexp -line {^slack setup (\S+) hold (\S+)$} [read_text $log] -> corner_setup corner_hold]} {
        abort "timing at $corner gave no slack" $log
    }
    puts "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

# FIGURES
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "route_violations = $violations"
