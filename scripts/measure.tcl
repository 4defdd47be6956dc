# Settling, drift and worst-case measurements on sampled waveforms.

namespace eval measure {}

# Value of a piecewise-linear waveform at time t.
proc measure::sample_at {times values t} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "sample_at: empty or unequal vectors"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "sample_at: time $t outside [lindex $times 0] .. [lindex $times end]"
    }
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Time-weighted mean over [from, to].
proc measure::window_mean {times values from to} {
    if {$to <= $from} {
        error "window_mean: empty window $from .. $to"
    }
    set area 0.0
    set previous_t $from
    set previous_v [sample_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [sample_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

# First rising crossing of level after time from.
proc measure::rising_edge {times values level {from -1e99}} {
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from} {
            set previous_t {}
            continue
        }
        if {$previous_t ne {} && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "rising_edge: no rising crossing of $level"
}

# Every crossing of level in one direction (rising or falling), in time order.
proc measure::edges {times values level direction} {
    if {$direction ni {rising falling}} {
        error "edges: direction must be rising or falling, not '$direction'"
    }
    set found {}
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            if {$direction eq "rising" ? ($previous_v < $level && $v >= $level)
                                       : ($previous_v > $level && $v <= $level)} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Time from start until the waveform enters, for good, the band of +-tolerance (relative) around final.
# Samples after stop are not looked at, so a later disturbance (the next power-down) does not count.
proc measure::settle_time {times values start final tolerance {stop 1e99}} {
    if {$tolerance <= 0 || $final == 0} {
        error "settle_time: tolerance and final value must be non-zero"
    }
    return [settle_band $times $values $start $final [expr {abs($final) * $tolerance}] $stop]
}

# The same with the band given in volts, for a final value near zero (a code step to code 0).
# The crossing into the band is interpolated between the last sample outside and the next one.
proc measure::settle_band {times values start final band {stop 1e99}} {
    if {!($band > 0)} {
        error "settle_band: band '$band' is not positive"
    }
    if {$stop <= $start} {
        error "settle_band: empty window $start .. $stop"
    }
    set last_out -1
    set last_in_window -1
    set k 0
    foreach t $times v $values {
        if {$t > $stop} break
        if {$t >= $start} {
            set last_in_window $k
            if {!(abs($v - $final) <= $band)} {
                set last_out $k
            }
        }
        incr k
    }
    if {$last_in_window < 0} {
        error "settle_band: no sample between $start and $stop"
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out == $last_in_window} {
        error "settle_band: never settled within [format %.4g $band] of [format %.5g $final]"
    }
    set t0 [lindex $times $last_out]
    set v0 [lindex $values $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set v1 [lindex $values [expr {$last_out + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    return [expr {max(0.0, $crossing - $start)}]
}

# Largest distance by which the waveform leaves the span between its old and new levels from
# start to stop: an overshoot past the new level or a kick past the old one. Zero if it stays inside.
proc measure::excursion {times values start stop old new} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "excursion: empty or unequal vectors"
    }
    set low [expr {min($old, $new)}]
    set high [expr {max($old, $new)}]
    set peak {}
    foreach t $times v $values {
        if {$t < $start} continue
        if {$t > $stop} break
        set outside [expr {max(0.0, $v - $high, $low - $v)}]
        if {$peak eq {} || $outside > $peak} {
            set peak $outside
        }
    }
    if {$peak eq {}} {
        error "excursion: no sample from $start to $stop"
    }
    return $peak
}

# Wake-up from the rising edge of enable (at half its peak) until output stays within tolerance of
# its final value, the mean of the last 0.5 us. Returns the settling time and the final value.
proc measure::enable_settle {times enable output tolerance} {
    set edge [rising_edge $times $enable [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]]
    set stop [lindex $times end]
    set final [window_mean $times $output [expr {$stop - 0.5e-6}] $stop]
    return [list [settle_time $times $output $edge $final $tolerance] $final]
}

# Highest value from time from to time to (the end by default), over final: the overshoot of a wake-up.
proc measure::peak_ratio {times values from final {to 1e99}} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "peak_ratio: empty or unequal vectors"
    }
    if {![string is double -strict $final] || $final == 0} {
        error "peak_ratio: final value '$final' is not a non-zero number"
    }
    set peak {}
    foreach t $times v $values {
        if {![string is double -strict $v]} {
            error "peak_ratio: '$v' is not a number"
        }
        if {$t < $from} continue
        if {$t > $to} break
        if {$peak eq {} || $v > $peak} {
            set peak $v
        }
    }
    if {$peak eq {}} {
        error "peak_ratio: no sample from $from to $to"
    }
    return [expr {$peak / $final}]
}

# Box-method drift in ppm/C: (max - min) / (mean * temperature span).
proc measure::box_drift {temperatures values} {
    if {[llength $temperatures] < 2 || [llength $temperatures] != [llength $values]} {
        error "box_drift: need two or more points in equal vectors"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$span <= 0 || $mean == 0} {
        error "box_drift: no temperature span or zero mean"
    }
    return [expr {($high - $low) / ($mean * $span) * 1e6}]
}

# The value of largest magnitude, with its sign.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}
