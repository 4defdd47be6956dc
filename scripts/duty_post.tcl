# Usage: duty_post.tcl RAWFILE TOLERANCE CYCLES
# For each wake cycle, the time from VTH entering its band around the cycle's final value to the
# rise of ready. The worst cycle gives ready_margin_us, positive when VTH settled first.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv name tolerance cycles
if {![string is integer -strict $cycles] || $cycles < 1} {
    error "usage: duty_post.tcl RAWFILE TOLERANCE CYCLES"
}
if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set, so the logic threshold is unknown"
}
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set window 0.3e-6   ;# final value is the mean VTH over this long before en falls
set guard 5e-9      ;# the window ends this long before en falls

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder $name]]
set times [rawfile::column $raw time]
set vth [rawfile::column $raw v(vth)]
foreach signal {en pre ready} {
    set values [rawfile::column $raw v($signal)]
    set rises($signal) [measure::edges $times $values $threshold rising]
    set falls($signal) [measure::edges $times $values $threshold falling]
}

# EDGE COUNTS
# Every cycle must show exactly one rise of en, pre and ready, and en must fall to end it.
foreach signal {en pre ready} {
    if {[llength $rises($signal)] != $cycles} {
        error "$signal rose [llength $rises($signal)] times where $cycles cycles were expected"
    }
}
if {[llength $falls(en)] != $cycles} {
    error "en fell [llength $falls(en)] times where $cycles cycles were expected"
}

# CYCLES
set margins {}
set results {}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set number [expr {$cycle + 1}]
    set start [lindex $rises(en) $cycle]
    set stop [lindex $falls(en) $cycle]
    set ready [lindex $rises(ready) $cycle]
    if {$stop <= $start || ($cycle + 1 < $cycles && $stop >= [lindex $rises(en) $cycle+1])} {
        error "cycle $number: en falls at $stop, outside its cycle from $start"
    }
    if {$ready <= $start || $ready >= $stop} {
        error "cycle $number has no ready between en rising at $start and falling at $stop"
    }

    # Pre and en leave the same clock edge through equal paths, so they cross within picoseconds.
    set pre_rise [lindex $rises(pre) $cycle]
    set pre_fall [lindex $falls(pre) $cycle]
    if {abs($pre_rise - $start) > 1e-9 || $pre_fall eq {} || $pre_fall <= $pre_rise || $pre_fall >= $ready} {
        error "cycle $number: pre pulse from $pre_rise to $pre_fall does not start with en and end before ready"
    }

    set window_end [expr {$stop - $guard}]
    set window_start [expr {$window_end - $window}]
    if {$window_start <= $ready} {
        error "cycle $number: en falls [format %.3f [expr {($stop - $ready) * 1e6}]] us after ready, too soon for a final value"
    }
    set final [measure::window_mean $times $vth $window_start $window_end]
    set settle [measure::settle_time $times $vth $start $final $tolerance $window_end]
    set margin [expr {$ready - ($start + $settle)}]
    lappend margins $margin
    lappend results $number $settle [expr {$ready - $start}] $margin $final
}

# SLEEPS
# en low between cycles, to show that the short sleep is what the deck asks for
set sleeps {}
for {set cycle 1} {$cycle < $cycles} {incr cycle} {
    lappend sleeps [expr {[lindex $rises(en) $cycle] - [lindex $falls(en) [expr {$cycle - 1}]]}]
}

# FIGURES
set number 0
foreach sleep $sleeps {
    puts [format "sleep%d_ns = %.2f" [incr number] [expr {$sleep * 1e9}]]
}
foreach {number settle delay margin final} $results {
    puts [format "cycle%d_settle_us = %.4f" $number [expr {$settle * 1e6}]]
    puts [format "cycle%d_ready_us = %.4f" $number [expr {$delay * 1e6}]]
    puts [format "cycle%d_margin_us = %.4f" $number [expr {$margin * 1e6}]]
    puts [format "cycle%d_vth_v = %.5f" $number $final]
}
puts [format "ready_margin_us = %.4f" [expr {[tcl::mathfunc::min {*}$margins] * 1e6}]]
