# Usage: codestep_post.tcl RAWFILE TOLERANCE CODES RANGE_STEPS
# For every step of the code or of RANGE while the channel is awake, the time from the step's edge
# until VTH (code step) or VREF (range step) stays within TOLERANCE times VREF of its new final
# value, and the peak excursion outside the span between the old and new levels. CODES lists the
# codes in the order the deck sets them, the code at wake-up first.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv name tolerance codes range_steps
if {[llength $argv] != 4 || !([string is double -strict $tolerance] && $tolerance > 0)
        || [llength $codes] < 2 || ![string is integer -strict $range_steps] || $range_steps < 0} {
    error "usage: codestep_post.tcl RAWFILE TOLERANCE CODES RANGE_STEPS"
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "code '$code' is not 0 to 255"
    }
}
if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set, so the logic threshold is unknown"
}
set vdd $env(SIGNOFF_VDD)
if {!([string is double -strict $vdd] && $vdd > 0)} {
    error "SIGNOFF_VDD '$vdd' is not a supply voltage"
}
set threshold [expr {$vdd / 2.0}]
set merge 1e-9      ;# bit edges closer than this are one code step
set guard 5e-9      ;# a window ends this long before the next edge
set average 100e-9  ;# the final value is the mean over the last 100 ns of a window

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder $name]]
set times [rawfile::column $raw time]
set vth [rawfile::column $raw v(vth)]
set vref [rawfile::column $raw v(vref)]
set en [rawfile::column $raw v(en)]
set range [rawfile::column $raw v(range)]
for {set bit 0} {$bit < 8} {incr bit} {
    set bits($bit) [rawfile::column $raw v(b$bit)]
}

proc logic_level {value time pin} {
    global vdd
    if {$value < 0.1 * $vdd} {return 0}
    if {$value > 0.9 * $vdd} {return 1}
    error "$pin is at $value V at $time s, neither low nor high"
}

proc code_at {time} {
    global times bits
    set code 0
    for {set bit 0} {$bit < 8} {incr bit} {
        set level [logic_level [measure::sample_at $times $bits($bit) $time] $time B$bit]
        set code [expr {$code | ($level << $bit)}]
    }
    return $code
}

proc range_at {time} {
    global times range
    logic_level [measure::sample_at $times $range $time] $time RANGE
}

# Settling from start within the window, or {} with the reason kept in failures. The settling
# must end before the samples that give the final value, or the window is too short.
proc settle_in_window {label values start stop final band} {
    global times average failures
    if {[catch {measure::settle_band $times $values $start $final $band $stop} settle]} {
        lappend failures "$label: $settle"
        return {}
    }
    if {$start + $settle > $stop - $average} {
        lappend failures [format "%s: settled only %.1f ns before the end of its window" $label \
            [expr {($stop - $start - $settle) * 1e9}]]
        return {}
    }
    return $settle
}

# EDGES
set events {}
for {set bit 0} {$bit < 8} {incr bit} {
    foreach direction {rising falling} {
        foreach time [measure::edges $times $bits($bit) $threshold $direction] {
            lappend events [list $time code]
        }
    }
}
foreach direction {rising falling} {
    foreach time [measure::edges $times $range $threshold $direction] {
        lappend events [list $time range]
    }
}
set steps {}
foreach event [lsort -real -index 0 $events] {
    lassign $event time kind
    if {[llength $steps] > 0} {
        lassign [lindex $steps end] previous_time previous_kind
        if {$time - $previous_time < $merge} {
            if {$kind ne "code" || $previous_kind ne "code"} {
                error "a RANGE edge at $time s comes within [expr {$merge * 1e9}] ns of another edge"
            }
            continue
        }
    }
    lappend steps [list $time $kind]
}

# AWAKE BEFORE THE FIRST STEP
if {[llength $steps] == 0} {
    error "neither the code nor RANGE steps"
}
set wake [measure::edges $times $en $threshold rising]
if {[llength $wake] != 1 || [llength [measure::edges $times $en $threshold falling]] != 0} {
    error "EN must rise once and stay high"
}
if {[lindex $wake 0] >= [lindex $steps 0 0] - $guard - $average} {
    error "the first step at [lindex $steps 0 0] s comes before the channel is awake"
}

# SEQUENCE
set expected_steps [expr {[llength $codes] - 1 + $range_steps}]
if {[llength $steps] != $expected_steps} {
    error "[llength $steps] steps where $expected_steps were expected"
}
if {[code_at [expr {[lindex $steps 0 0] - $guard}]] != [lindex $codes 0]} {
    error "the code before the first step is not [lindex $codes 0]"
}

# STEPS
set code_settles {}
set range_settles {}
set failures {}
set next_code 1
for {set index 0} {$index < [llength $steps]} {incr index} {
    lassign [lindex $steps $index] start kind
    set stop [expr {$index + 1 < [llength $steps] ? [lindex $steps $index+1 0] - $guard : [lindex $times end]}]
    set before [expr {$start - $guard}]
    if {$stop - $start <= 2 * $average} {
        error [format "the step at %.4g s has a window of only %.1f ns" $start [expr {($stop - $start) * 1e9}]]
    }
    set old_code [code_at $before]
    set new_code [code_at $stop]
    set old_range [range_at $before]
    set new_range [range_at $stop]

    if {$kind eq "code"} {
        if {$next_code >= [llength $codes] || $old_code != [lindex $codes $next_code-1]
                || $new_code != [lindex $codes $next_code]} {
            error "code step $old_code to $new_code at $start s is out of the sequence $codes"
        }
        incr next_code
        set label "code_${old_code}_$new_code"
        set output $vth
    } else {
        if {$new_code != $old_code || $new_range == $old_range} {
            error "the range step at $start s changes the code or leaves RANGE"
        }
        set label [expr {$new_range ? "range_low_high" : "range_high_low"}]
        set output $vref
    }

    set vref_old [measure::window_mean $times $vref [expr {$before - $average}] $before]
    set vref_final [measure::window_mean $times $vref [expr {$stop - $average}] $stop]
    if {!($vref_final > 0.1)} {
        error "$label: VREF is [format %.4f $vref_final] V at the end of its window"
    }
    set band [expr {$tolerance * $vref_final}]
    set old [measure::window_mean $times $output [expr {$before - $average}] $before]
    set final [measure::window_mean $times $output [expr {$stop - $average}] $stop]

    set settle [settle_in_window $label $output $start $stop $final $band]
    if {$settle eq {}} continue
    puts [format "%s_settle_us = %.4f" $label [expr {$settle * 1e6}]]
    puts [format "%s_excursion_mv = %.2f" $label \
        [expr {[measure::excursion $times $output $start $stop $old $final] * 1e3}]]
    puts [format "%s_final_v = %.5f" $label $final]
    if {$kind eq "code"} {
        lappend code_settles $settle
        puts [format "%s_vref_excursion_mv = %.2f" $label \
            [expr {[measure::excursion $times $vref $start $stop $vref_old $vref_final] * 1e3}]]
    } else {
        lappend range_settles $settle
        set vth_final [measure::window_mean $times $vth [expr {$stop - $average}] $stop]
        set vth_settle [settle_in_window "$label, VTH" $vth $start $stop $vth_final $band]
        if {$vth_settle ne {}} {
            puts [format "%s_vth_settle_us = %.4f" $label [expr {$vth_settle * 1e6}]]
        }
    }
}

if {$next_code != [llength $codes]} {
    error "the code steps do not follow the sequence $codes"
}

# WORST STEPS
# A step that did not settle leaves out the worst figures, so its rows fail.
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr $failure
    }
    exit 1
}
if {[llength $code_settles] > 0} {
    puts [format "code_settle_us = %.4f" [expr {[tcl::mathfunc::max {*}$code_settles] * 1e6}]]
}
if {[llength $range_settles] > 0} {
    puts [format "range_settle_us = %.4f" [expr {[tcl::mathfunc::max {*}$range_settles] * 1e6}]]
}
