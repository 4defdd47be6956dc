# Parameters of the real-number model from sampled block waveforms, and the static linearity of a transfer.

source [file join [file dirname [info script]] measure.tcl]

namespace eval model_fit {}

# First crossing of level after time from, in the given direction (rise or fall), interpolated.
proc model_fit::crossing {times values level from direction} {
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from} continue
        if {$previous_t ne {}} {
            set hit [expr {$direction eq "rise"
                ? ($previous_v < $level && $v >= $level)
                : ($previous_v > $level && $v <= $level)}]
            if {$hit} {
                return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    error "crossing: no $direction through $level after $from"
}

# The samples within [from, to].
proc model_fit::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        lappend kept_times $t
        lappend kept_values $v
    }
    if {[llength $kept_times] < 2} {
        error "window: fewer than two samples in $from .. $to"
    }
    return [list $kept_times $kept_values]
}

# Largest value within [from, to], with its time.
proc model_fit::peak {times values from to} {
    set best {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        if {$best eq {} || $v > $best} {
            set best $v
            set when $t
        }
    }
    if {$best eq {}} {
        error "peak: no samples in $from .. $to"
    }
    return [list $best $when]
}

# Slew of a transition from level start to level final, taken between its 80% and 20% points
# after time from. Returns the rate (V/s, positive) and the time at which the straight line
# through those points leaves start, which is where a slew-limited model begins to move.
proc model_fit::slew {times values start final from} {
    set direction [expr {$final > $start ? "rise" : "fall"}]
    set step [expr {$final - $start}]
    if {$step == 0} {
        error "slew: no transition"
    }
    set level_80 [expr {$final - 0.8 * $step}]
    set level_20 [expr {$final - 0.2 * $step}]
    set t_80 [crossing $times $values $level_80 $from $direction]
    set t_20 [crossing $times $values $level_20 $t_80 $direction]
    if {$t_20 <= $t_80} {
        error "slew: 20% point not after the 80% point"
    }
    set rate [expr {0.6 * abs($step) / ($t_20 - $t_80)}]
    set departure [expr {$t_80 - 0.2 * abs($step) / $rate}]
    return [dict create rate $rate departure $departure]
}

# Time a slew-limited first-order settling takes to come within epsilon of its final value, after
# a step of delta: it slews at rate until the error is rate * tau, then decays with tau.
proc model_fit::settle_model {delta rate tau epsilon} {
    set delta [expr {abs($delta)}]
    if {$delta <= $epsilon} {
        return 0.0
    }
    if {$rate * $tau >= $delta} {
        return [expr {$tau * log($delta / $epsilon)}]
    }
    set knee [expr {max($rate * $tau, $epsilon)}]
    return [expr {($delta - $knee) / $rate + $tau * log($knee / $epsilon)}]
}

# The time constant with which that settling takes exactly duration. The settling time grows with
# tau, so it is found by bisection between 1 ps and 10 us.
proc model_fit::equivalent_tau {delta rate epsilon duration} {
    if {$rate <= 0 || $epsilon <= 0} {
        error "equivalent_tau: rate and epsilon must be positive"
    }
    set low 1e-12
    set high 1e-5
    if {$duration < [settle_model $delta $rate $low $epsilon]} {
        error "equivalent_tau: $duration s is shorter than the slew alone takes"
    }
    if {$duration > [settle_model $delta $rate $high $epsilon]} {
        error "equivalent_tau: $duration s is longer than a 10 us time constant gives"
    }
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[settle_model $delta $rate $middle $epsilon] < $duration} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Start-up of the core after the EN edge: the time at which VBG leaves zero, the level the start-up
# leaves it at, and its rise, release and final approach, each read as a straight slew line. A
# kick that drives VBG above 1.2 times its final value is the level, and the approach is the fall
# from it. Otherwise the approach is the last rise through 80% of the final value, from the lowest
# point before it: the dip where the detector releases the kick, or the rise itself.
proc model_fit::startup {times values edge final} {
    set stop [lindex $times end]
    set rise_mid [crossing $times $values [expr {0.5 * $final}] $edge rise]
    lassign [peak $times $values $rise_mid $stop] top top_time
    if {$top >= 1.2 * $final} {
        set rise [slew $times $values 0.0 $top $edge]
        set fall [slew $times $values $top $final $top_time]
        set kick $top
    } else {
        set level [expr {0.8 * $final}]
        set ups [lmap t [measure::edges $times $values $level rising] {
            if {$t < $rise_mid} continue
            set t
        }]
        if {$ups eq {}} {
            error "startup: VBG never rises through 80% of $final after $rise_mid"
        }
        set up [lindex $ups end]
        set from $rise_mid
        foreach t [measure::edges $times $values $level falling] {
            if {$t > $rise_mid && $t < $up} {set from $t}
        }
        lassign [trough $times $values $from $up] kick kick_time
        set rise [slew $times $values 0.0 $kick $edge]
        set fall [slew $times $values $kick $final $kick_time]
    }
    return [dict create \
        start [expr {[dict get $rise departure] - $edge}] \
        rise_rate [dict get $rise rate] \
        kick $kick \
        release [expr {[dict get $fall departure] - $edge}] \
        fall_rate [dict get $fall rate]]
}

# Lowest value within [from, to] and its time, the interpolated value at from included.
proc model_fit::trough {times values from to} {
    set best [measure::sample_at $times $values $from]
    set when $from
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        if {$v < $best} {
            set best $v
            set when $t
        }
    }
    return [list $best $when]
}

# Coefficients c0 c1 c2 of c0 + c1 (x - x0) + c2 (x - x0)^2 through three points.
proc model_fit::quadratic {xs ys x0} {
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "quadratic: need exactly three points"
    }
    lassign [lmap x $xs {expr {double($x) - $x0}}] a b c
    lassign $ys ya yb yc
    if {$a == $b || $b == $c || $a == $c} {
        error "quadratic: repeated abscissa"
    }
    # Newton's divided differences
    set d1 [expr {($yb - $ya) / ($b - $a)}]
    set d2 [expr {($yc - $yb) / ($c - $b)}]
    set c2 [expr {($d2 - $d1) / ($c - $a)}]
    set c1 [expr {$d1 - $c2 * ($a + $b)}]
    set c0 [expr {$ya - $c1 * $a - $c2 * $a * $a}]
    return [list $c0 $c1 $c2]
}

# INL and DNL in LSB of an output list over consecutive codes, against the line through the
# end points. Returns the lists and the worst of each with its sign.
proc model_fit::linearity {outputs} {
    set count [llength $outputs]
    if {$count < 3} {
        error "linearity: need three or more codes"
    }
    foreach value $outputs {
        if {![string is double -strict $value]} {
            error "linearity: '$value' is not a number"
        }
    }
    set first [lindex $outputs 0]
    set lsb [expr {([lindex $outputs end] - $first) / ($count - 1.0)}]
    if {$lsb == 0} {
        error "linearity: no span between the end codes"
    }
    set inl {}
    set code 0
    foreach value $outputs {
        lappend inl [expr {($value - $first) / $lsb - $code}]
        incr code
    }
    set dnl {}
    for {set code 1} {$code < $count} {incr code} {
        lappend dnl [expr {([lindex $outputs $code] - [lindex $outputs [expr {$code - 1}]]) / $lsb - 1.0}]
    }
    return [dict create inl $inl dnl $dnl \
        inl_worst [measure::worst $inl] dnl_worst [measure::worst $dnl] lsb $lsb]
}
