# Usage: toggle_post.tcl RAWFILE TOLERANCE ENABLE OUTPUT ?OUTPUT ...?
# For every wake (rising to falling edge of ENABLE) of each output: the time from the rising edge
# until the output stays within TOLERANCE of the wake's final value, the mean of its last 0.5 us,
# and its peak over that value. Prints each wake and the worst of each output.
# A wake is judged up to 10 ns before EN falls, because the falling edge couples into the output
# before EN crosses half its level.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv name tolerance enable_name
set outputs [lrange $argv 3 end]
if {$outputs eq {} || ![string is double -strict $tolerance]} {
    puts stderr "usage: toggle_post.tcl RAWFILE TOLERANCE ENABLE OUTPUT ?OUTPUT ...?"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder $name]]
set times [rawfile::column $raw time]
set enable [rawfile::column $raw v($enable_name)]

# WAKES
set level [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
set rises [measure::edges $times $enable $level rising]
set falls [measure::edges $times $enable $level falling]
lappend falls [expr {[lindex $times end] + 10e-9}]
set wakes {}
foreach rise $rises {
    foreach fall $falls {
        if {$fall > $rise} {
            lappend wakes $rise [expr {$fall - 10e-9}]
            break
        }
    }
}
if {[llength $wakes] == 0} {
    puts stderr "toggle_post: no wake in $name"
    exit 1
}

foreach output $outputs {
    set values [rawfile::column $raw v($output)]
    set worst_settle 0.0
    set worst_peak 0.0
    set index 0
    foreach {rise fall} $wakes {
        incr index
        set final [measure::window_mean $times $values [expr {$fall - 0.5e-6}] $fall]
        set settle [measure::settle_time $times $values $rise $final $tolerance $fall]
        set peak [measure::peak_ratio $times $values $rise $final $fall]
        puts [format "%s_wake%d_us = %.4f" $output $index [expr {$settle * 1e6}]]
        puts [format "%s_wake%d_peak = %.3f" $output $index $peak]
        set worst_settle [expr {max($worst_settle, $settle)}]
        set worst_peak [expr {max($worst_peak, $peak)}]
    }
    puts [format "%s_settle_us = %.4f" $output [expr {$worst_settle * 1e6}]]
    puts [format "%s_peak_ratio = %.3f" $output $worst_peak]
}
