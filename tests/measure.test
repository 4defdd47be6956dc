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

test settle-enable {EN edge, final value and settling in one call, as the wake and model benches take them} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    lassign [measure::enable_settle [rawfile::column $raw time] [rawfile::column $raw v(en)] \
        [rawfile::column $raw v(rise)] 0.004] settle final
    list [near $settle 276.07e-9 0.01] [near $final 0.4 0.001]
} -result {1 1}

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

test settle-band-zero {a fall to 0 V settles into an absolute 1.6 mV band, where a relative band cannot} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set times [rawfile::column $raw time]
    set falling [lmap v [rawfile::column $raw v(rise)] {expr {0.4 - $v}}]
    list [near [measure::settle_band $times $falling 100e-9 0.0 0.0016] 276.07e-9 0.01] \
        [catch {measure::settle_time $times $falling 100e-9 0.0 0.004}]
} -result {1 1}

test settle-band-late {a late excursion out of the band gives the late settling} -body {
    near [measure::settle_band {0 1 2 3 4 5 6} {0 0.4 0.4 0.41 0.4 0.4 0.4} 0 0.4 0.002] 3.8 1e-9
} -result 1

test settle-band-bad {a zero or missing band and an empty window are errors} -body {
    list [catch {measure::settle_band {0 1 2} {0 0.4 0.4} 0 0.4 0}] \
        [catch {measure::settle_band {0 1 2} {0 0.4 0.4} 0 0.4 {}}] \
        [catch {measure::settle_band {0 1 2} {0 0.4 0.4} 1.2 0.4 0.01 1.8} message] $message
} -result {1 1 1 {settle_band: no sample between 1.2 and 1.8}}

# EDGES
test edges-rising {EN of the exponential case rises once, at 100 ns} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set found [measure::edges [rawfile::column $raw time] [rawfile::column $raw v(en)] 0.6 rising]
    list [llength $found] [near [lindex $found 0] 100e-9 0.001]
} -result {1 1}

test edges-falling {EN falls once, between the samples at 1799 and 1800 ns, and not at 100 ns} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set found [measure::edges [rawfile::column $raw time] [rawfile::column $raw v(en)] 0.6 falling]
    list [llength $found] [near [lindex $found 0] 1799.5e-9 0.0001]
} -result {1 1}

test edges-cycles {three en cycles, each edge in its place} -body {
    set raw [rawfile::read [file join $cases duty_cycles.raw]]
    set times [rawfile::column $raw time]
    set en [rawfile::column $raw v(en)]
    set result {}
    foreach edge [measure::edges $times $en 0.6 rising] expected {100e-9 2.0e-6 3.5e-6} {
        lappend result [expr {abs($edge - $expected) < 1e-12}]
    }
    foreach edge [measure::edges $times $en 0.6 falling] expected {1.6e-6 3.1e-6 5.1e-6} {
        lappend result [expr {abs($edge - $expected) < 1e-12}]
    }
    set result
} -result {1 1 1 1 1 1}

test edges-missing {a ready pulse that never came is missing from the list} -body {
    set raw [rawfile::read [file join $cases duty_no_ready.raw]]
    llength [measure::edges [rawfile::column $raw time] [rawfile::column $raw v(ready)] 0.6 rising]
} -result 2

test edges-direction {a direction other than rising or falling is an error} -body {
    measure::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rising or falling*}

# SETTLING IN A WINDOW
test settle-window {cycle 1 enters its band 276.07 ns after en, with its decay after en falls cut off} -body {
    set raw [rawfile::read [file join $cases duty_cycles.raw]]
    set settle [measure::settle_time [rawfile::column $raw time] [rawfile::column $raw v(vth)] 100e-9 0.4 0.004 1.595e-6]
    near $settle 276.07e-9 0.002
} -result 1

test settle-window-fall {cycle 2 falls from 0.8 V into the band around 0.2 V in 397.20 ns} -body {
    set raw [rawfile::read [file join $cases duty_cycles.raw]]
    set settle [measure::settle_time [rawfile::column $raw time] [rawfile::column $raw v(vth)] 2.0e-6 0.2 0.004 3.095e-6]
    near $settle 397.20e-9 0.002
} -result 1

test settle-window-open {without a stop, the decay after en falls leaves cycle 1 unsettled} -body {
    set raw [rawfile::read [file join $cases duty_cycles.raw]]
    measure::settle_time [rawfile::column $raw time] [rawfile::column $raw v(vth)] 100e-9 0.4 0.004
} -returnCodes error -match glob -result {*never settled*}

test settle-window-short {a window that ends before the band is reached is an error} -body {
    set raw [rawfile::read [file join $cases duty_cycles.raw]]
    measure::settle_time [rawfile::column $raw time] [rawfile::column $raw v(vth)] 100e-9 0.4 0.004 300e-9
} -returnCodes error -match glob -result {*never settled*}

test settle-window-empty {a stop at or before the start is an error} -body {
    measure::settle_time {0 1 2 3} {0.4 0.4 0.4 0.4} 2 0.4 0.004 2
} -returnCodes error -match glob -result {*empty window*}

# PEAK OVER FINAL
# EN rises at 100 ns. A 1.2 V spike at 50 ns comes before the edge and must not count. After
# the edge the output rises to 0.58 V at 300 ns and falls to 0.2 V by 500 ns: 2.9 times final.
proc overshoot {} {
    set times {}
    set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 1e-9}]
        if {$step == 50} {
            set v 1.2
        } elseif {$step < 100} {
            set v 0.0
        } elseif {$step < 300} {
            set v [expr {0.58 * ($step - 100) / 200.0}]
        } elseif {$step < 500} {
            set v [expr {0.58 - 0.38 * ($step - 300) / 200.0}]
        } else {
            set v 0.2
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test peak-overshoot {a 0.58 V peak over a 0.2 V final is 2.9, and the spike before the edge is left out} -body {
    lassign [overshoot] times values
    near [measure::peak_ratio $times $values 100e-9 0.2] 2.9 1e-9
} -result 1

test peak-edge {from the wrong edge (before the spike) the ratio is 6, so the edge matters} -body {
    lassign [overshoot] times values
    near [measure::peak_ratio $times $values 0 0.2] 6.0 1e-9
} -result 1

test peak-settle {the wake-up cases of the settling file: 1.0 for the rise and 2.0 for the fall from 0.8 V} -body {
    set raw [rawfile::read [file join $cases exp_settle.raw]]
    set times [rawfile::column $raw time]
    set edge [measure::rising_edge $times [rawfile::column $raw v(en)] 0.6]
    list [near [measure::peak_ratio $times [rawfile::column $raw v(rise)] $edge 0.4] 1.0 1e-3] \
        [near [measure::peak_ratio $times [rawfile::column $raw v(fall)] $edge 0.4] 2.0 1e-3]
} -result {1 1}

test peak-order {two unequal peaks give the higher one, in both orders} -body {
    set times {0 1 2 3 4 5 6}
    list [near [measure::peak_ratio $times {0 0.5 0.2 0.6 0.2 0.2 0.2} 1 0.2] 3.0 1e-9] \
        [near [measure::peak_ratio $times {0 0.6 0.2 0.5 0.2 0.2 0.2} 1 0.2] 3.0 1e-9]
} -result {1 1}

test peak-window {a window that ends before the second peak gives the first, and one over both the second} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0.5 0.2 0.6 0.2 0.2 0.2}
    list [near [measure::peak_ratio $times $values 1 0.2 2.5] 2.5 1e-9] \
        [near [measure::peak_ratio $times $values 1 0.2 6] 3.0 1e-9]
} -result {1 1}

test peak-empty {empty or unequal vectors are an error} -body {
    list [catch {measure::peak_ratio {} {} 0 0.2}] [catch {measure::peak_ratio {0 1 2} {0 1} 0 0.2}]
} -result {1 1}

test peak-final {a zero or garbled final value is an error} -body {
    list [catch {measure::peak_ratio {0 1} {0 1} 0 0}] [catch {measure::peak_ratio {0 1} {0 1} 0 abc}]
} -result {1 1}

test peak-garbled {a garbled sample is an error} -body {
    measure::peak_ratio {0 1 2} {0 0.4 x} 0 0.2
} -returnCodes error -match glob -result {*not a number*}

test peak-late {a start after the last sample is an error} -body {
    measure::peak_ratio {0 1 2} {0 0.4 0.2} 3 0.2
} -returnCodes error -match glob -result {*no sample*}

# EXCURSION
test excursion-over {an overshoot past the new level and a kick past the old level, rising and falling} -body {
    set times {0 1 2 3 4}
    list [near [measure::excursion $times {0.2 0.45 0.38 0.4 0.4} 0 4 0.2 0.4] 0.05 1e-9] \
        [near [measure::excursion $times {0.2 0.17 0.3 0.4 0.4} 0 4 0.2 0.4] 0.03 1e-9] \
        [near [measure::excursion $times {0.4 0.43 0.3 0.2 0.2} 0 4 0.4 0.2] 0.03 1e-9]
} -result {1 1 1}

test excursion-inside {a waveform that stays between its levels has no excursion} -body {
    measure::excursion {0 1 2 3} {0.2 0.3 0.4 0.4} 0 3 0.2 0.4
} -result 0.0

test excursion-window {samples outside the window do not count, and an empty window is an error} -body {
    set times {0 1 2 3 4}
    set values {0.9 0.2 0.3 0.4 0.9}
    list [measure::excursion $times $values 1 3 0.2 0.4] [catch {measure::excursion $times $values 1.2 1.8 0.2 0.4}]
} -result {0.0 1}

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

test raw-not-finite {a nan where a value belongs must fail} -body {
    rawfile::read [file join $cases not_finite.raw]
} -returnCodes error -match glob -result {*not finite*}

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
