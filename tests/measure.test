package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance}
}

# SETTLING
test settle-rise {rising exponential enters 0.4% band 276.07 ns after the EN edge} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set times [rawfile::column $raw time]
    set edge [measure::rising_edge $times [rawfile::column $raw v(en)] 0.6]
    set final [measure::window_mean $times [rawfile::column $raw v(rise)] 1.5e-6 2e-6]
    set settle [measure::settle_time $times [rawfile::column $raw v(rise)] $edge $final 0.004]
    list [near $edge 100e-9 0.001] [near $settle 276.07e-9 0.01]
} -result {1 1}

test settle-fall {falling exponential settles in the same 276.07 ns, so the band edge has the right sign} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set times [rawfile::column $raw time]
    set edge [measure::rising_edge $times [rawfile::column $raw v(en)] 0.6]
    set settle [measure::settle_time $times [rawfile::column $raw v(fall)] $edge 0.4 0.004]
    near $settle 276.07e-9 0.01
} -result 1

test settle-band {a 0.8% band settles ln(2) * 50 ns = 34.66 ns earlier} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set times [rawfile::column $raw time]
    set settle [measure::settle_time $times [rawfile::column $raw v(rise)] 100e-9 0.4 0.008]
    near $settle 241.41e-9 0.01
} -result 1

test settle-never {a waveform still outside the band at the end is an error} -body {
    measure::settle_time {0 1 2 3} {0 0.1 0.2 0.3} 0 0.4 0.004
} -returnCodes error -match glob -result {*never settled*}

test edge-rising-only {the falling EN edge at 1.8 us is not taken for the enable edge} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set edge [measure::rising_edge [rawfile::column $raw time] [rawfile::column $raw v(en)] 0.6 200e-9]
} -returnCodes error -match glob -result {*no rising crossing*}

# DRIFT
test drift-parabola {box drift of 0.8 V * (1 - 1e-6 (T - 20)^2) from -40 to 85 C} -body {
    set raw [rawfile::read [file join $cases parabola_drift.raw]]
    set drift [measure::box_drift [rawfile::column $raw temp-sweep] [rawfile::column $raw v(vref)]]
    # max 0.8 at 20 C, min 0.8 * (1 - 4.225e-3) at 85 C, mean 0.8 * (1 - 1.4135e-3)
    near $drift [expr {4.225e-3 / ((1 - 1.4135e-3) * 125) * 1e6}] 0.001
} -result 1

test drift-sign {drift is positive whichever way the curve bends} -body {
    set up [measure::box_drift {-40 20 85} {0.79 0.80 0.81}]
    set down [measure::box_drift {-40 20 85} {0.81 0.80 0.79}]
    list [near $up 200.0 0.001] [near $down 200.0 0.001]
} -result {1 1}

# WORST CASE
test worst-negative {the largest magnitude is picked with its sign, in both orders} -body {
    list [measure::worst {0.1 -0.3 0.2}] [measure::worst {0.2 -0.3 0.1}]
} -result {-0.3 -0.3}

test worst-positive {unequal values, positive worst, in both orders} -body {
    list [measure::worst {-0.1 0.3 -0.2}] [measure::worst {-0.2 0.3 -0.1}]
} -result {0.3 0.3}

test worst-empty {no values is an error} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# BROKEN INPUT
test raw-truncated {a truncated raw file must fail} -body {
    rawfile::read [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-garbled {a garbled value must fail} -body {
    rawfile::read [file join $cases garbled.raw]
} -returnCodes error -match glob -result {*not a number*}

test raw-binary {a binary raw file is refused as binary} -body {
    rawfile::read [file join $cases binary.raw]
} -returnCodes error -match glob -result {binary raw file not supported*}

test raw-missing {a missing raw file must fail} -body {
    rawfile::read [file join $cases no_such_file.raw]
} -returnCodes error -match glob -result {*missing*}

test raw-vector {asking for a vector the file lacks must fail} -body {
    rawfile::column [rawfile::read [file join $cases parabola_drift.raw]] v(vth)
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
