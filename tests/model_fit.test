package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance}
}

# Samples of f(t) every step from 0 to stop.
proc sampled {stop step body} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop + 1e-15} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# 0 V until 40 ns, up at 30 V/us to 1.05 V, held, down at 8 V/us from 200 ns to 0.4 V
proc startup_wave {t} {
    if {$t < 40e-9} {return 0.0}
    set up [expr {30e6 * ($t - 40e-9)}]
    if {$t < 200e-9} {return [expr {min($up, 1.05)}]}
    return [expr {max(1.05 - 8e6 * ($t - 200e-9), 0.4)}]
}

# SLEW AND TIME CONSTANT
test slew-fall {a 5 V/us fall from 1.0 to 0.4 V starting at 100 ns} -body {
    lassign [sampled 400e-9 0.5e-9 {expr {$t < 100e-9 ? 1.0 : max(1.0 - 5e6 * ($t - 100e-9), 0.4)}}] times values
    set fall [model_fit::slew $times $values 1.0 0.4 0]
    list [near [dict get $fall rate] 5e6 0.01] [near [dict get $fall departure] 100e-9 0.01]
} -result {1 1}

test slew-rise {a rise is read with a positive rate too} -body {
    lassign [sampled 400e-9 0.5e-9 {expr {$t < 100e-9 ? 0.2 : min(0.2 + 2e6 * ($t - 100e-9), 0.6)}}] times values
    set rise [model_fit::slew $times $values 0.2 0.6 0]
    list [near [dict get $rise rate] 2e6 0.01] [near [dict get $rise departure] 100e-9 0.01]
} -result {1 1}

test settle-model {a 0.8 V step at 10 V/us with tau 30 ns reaches 1.6 mV in 50 + 30 ln(187.5) ns} -body {
    near [model_fit::settle_model 0.8 10e6 30e-9 1.6e-3] [expr {50e-9 + 30e-9 * log(0.3 / 1.6e-3)}] 1e-9
} -result 1

test settle-no-slew {a step smaller than rate * tau settles as a plain exponential} -body {
    near [model_fit::settle_model -0.1 10e6 30e-9 1e-3] [expr {30e-9 * log(100.0)}] 1e-9
} -result 1

test tau-back {the time constant that gives 157.0 ns for that step is 30 ns} -body {
    set duration [model_fit::settle_model 0.8 10e6 30e-9 1.6e-3]
    near [model_fit::equivalent_tau 0.8 10e6 1.6e-3 $duration] 30e-9 1e-6
} -result 1

test tau-too-fast {a settling shorter than the slew alone fails} -body {
    model_fit::equivalent_tau 0.8 10e6 1.6e-3 50e-9
} -returnCodes error -match glob -result {*shorter than the slew*}

# START-UP
test startup-lines {start, kick, release and both rates of a piecewise-linear start-up} -body {
    lassign [sampled 1e-6 0.5e-9 {startup_wave $t}] times values
    set fit [model_fit::startup $times $values 0 0.4]
    list [near [dict get $fit start] 40e-9 0.01] [near [dict get $fit kick] 1.05 0.001] \
        [near [dict get $fit rise_rate] 30e6 0.01] [near [dict get $fit release] 200e-9 0.01] \
        [near [dict get $fit fall_rate] 8e6 0.01]
} -result {1 1 1 1 1}

test startup-no-kick {a plain rise to the final value is read as a rise to half of it and an approach from there} -body {
    lassign [sampled 1e-6 0.5e-9 {expr {$t < 40e-9 ? 0.0 : min(30e6 * ($t - 40e-9), 0.4)}}] times values
    set fit [model_fit::startup $times $values 0 0.4]
    list [near [dict get $fit start] 40e-9 0.01] [near [dict get $fit kick] 0.2 0.01] \
        [near [dict get $fit rise_rate] 30e6 0.01] [near [dict get $fit release] 46.67e-9 0.01] \
        [near [dict get $fit fall_rate] 30e6 0.01]
} -result {1 1 1 1 1}

# 0 V until 40 ns, up at 20 V/us to 0.39 V, down at 10 V/us from 300 ns to 0.25 V, up at 2 V/us
# from 400 ns to 0.4 V
proc dip_wave {t} {
    if {$t < 40e-9} {return 0.0}
    if {$t < 300e-9} {return [expr {min(20e6 * ($t - 40e-9), 0.39)}]}
    if {$t < 400e-9} {return [expr {max(0.39 - 10e6 * ($t - 300e-9), 0.25)}]}
    return [expr {min(0.25 + 2e6 * ($t - 400e-9), 0.4)}]
}

test startup-dip {a start-up released into a dip below its final value: the dip is the level and the last rise the approach} -body {
    lassign [sampled 1.5e-6 0.5e-9 {dip_wave $t}] times values
    set fit [model_fit::startup $times $values 0 0.4]
    list [near [dict get $fit start] 40e-9 0.01] [near [dict get $fit kick] 0.25 0.001] \
        [near [dict get $fit release] 400e-9 0.01] [near [dict get $fit fall_rate] 2e6 0.01]
} -result {1 1 1 1}

test startup-never-up {a start-up that never rises through 80% of its final value fails} -body {
    lassign [sampled 1e-6 0.5e-9 {expr {$t < 40e-9 ? 0.0 : min(30e6 * ($t - 40e-9), 0.3)}}] times values
    model_fit::startup $times $values 0 0.4
} -returnCodes error -match glob -result {*never rises through 80%*}

# VBG POLYNOMIAL
test quadratic-back {coefficients of 0.4 - 1e-6 (T - 25) - 1e-7 (T - 25)^2 from -40, 25 and 85 C} -body {
    set ys [lmap x {-40 25 85} {expr {0.4 - 1e-6 * ($x - 25) - 1e-7 * ($x - 25) ** 2}}]
    lassign [model_fit::quadratic {-40 25 85} $ys 25] c0 c1 c2
    list [near $c0 0.4 1e-9] [near $c1 -1e-6 1e-6] [near $c2 -1e-7 1e-6]
} -result {1 1 1}

test vbg-supply {the supply term is the slope between the two supplies, with its sign} -body {
    set points {}
    foreach celsius {-40 25 85} {
        lappend points [list $celsius 1.08 0.399] [list $celsius 1.32 0.401]
    }
    set fit [blocks::vbg_polynomial $points]
    list [near [dict get $fit vbg_c0] 0.4 1e-9] [near [dict get $fit vbg_d0] [expr {0.002 / 0.24}] 1e-6] \
        [expr {abs([dict get $fit vbg_c1]) < 1e-12}]
} -result {1 1 1}

test quadratic-repeated {a repeated temperature fails} -body {
    model_fit::quadratic {25 25 85} {0.4 0.4 0.4} 25
} -returnCodes error -match glob -result {*repeated*}

# LINEARITY
test linearity-carry {a 0.3 LSB jump at code 128 reads DNL +0.2985 against the end-point line} -body {
    set outputs {}
    for {set code 0} {$code < 256} {incr code} {
        lappend outputs [expr {$code + ($code >= 128 ? 0.3 : 0.0)}]
    }
    set fit [model_fit::linearity $outputs]
    # lsb 255.3 / 255, so DNL at 128 is 1.3 / lsb - 1 and the INL at 127 is -127 * 0.3 / 255.3
    list [near [dict get $fit dnl_worst] [expr {1.3 * 255 / 255.3 - 1}] 1e-6] \
        [near [dict get $fit inl_worst] [expr {-127 * 0.3 / 255.3}] 1e-3]
} -result {1 1}

test linearity-sign {a step short by 0.3 LSB gives a negative DNL} -body {
    set outputs {}
    for {set code 0} {$code < 256} {incr code} {
        lappend outputs [expr {0.5e-3 * ($code - ($code >= 128 ? 0.3 : 0.0))}]
    }
    expr {[dict get [model_fit::linearity $outputs] dnl_worst] < -0.29}
} -result 1

test linearity-garbled {a value that is not a number fails} -body {
    model_fit::linearity {0.0 0.1 nan? 0.3}
} -returnCodes error -match glob -result {*not a number*}

# BENCH INPUT
test tagged-count {a deck that printed fewer tagged lines than expected fails} -body {
    blocks::tagged "vbg_at -40 1.08 0.4\nvbg_at 25 1.08 0.4\n" vbg_at 6 3
} -returnCodes error -match glob -result {*expected 6*}

test tagged-width {a tagged line with a missing value fails} -body {
    blocks::tagged "vbg_at -40 1.08\n" vbg_at 1 3
} -returnCodes error -match glob -result {*does not hold 3*}

test tagged-note {a tagged line that an ngspice note split fails} -body {
    blocks::tagged "dac_bit 1 0 0.00317096 0.799537\ndac_bit 1 1 0.Note: Starting dynamic gmin stepping\n" dac_bit 2 4
} -returnCodes error -match glob -result {*does not hold 4*}

test tagged-unmeasured {a figure that the deck never set fails} -body {
    blocks::tagged "dac_bit 1 0 0.00317096 0.799537\ndac_bit 1 1 unmeasured\n" dac_bit 2 4
} -returnCodes error -match glob -result {*does not hold 4*}

test params-garbled {a parameter line with no number fails} -body {
    blocks::read_params [file join $cases garbled.params]
} -returnCodes error -match glob -result {*not 'name value'*}

test params-missing {a missing parameter file fails} -body {
    blocks::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result {*missing*}

test columns-garbled {a model output line with four columns fails} -body {
    blocks::read_columns [file join $cases garbled_model.txt]
} -returnCodes error -match glob -result {*not five columns*}

cleanupTests
