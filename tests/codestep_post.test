package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts codestep_post.tcl]
set cases [file join $root tests cases]
set sequence {0 255 0 127 128}

# Runs the post script on a case and returns its exit status and output.
proc run_post {vdd name codes range_steps} {
    global script cases env
    array unset env SIGNOFF_DIR
    if {$vdd eq {}} {
        array unset env SIGNOFF_VDD
    } else {
        set env(SIGNOFF_VDD) $vdd
    }
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 0.004 $codes $range_steps 2>@1} output]
    array unset env SIGNOFF_VDD
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return {}
    }
    return $value
}

proc within {value expected tolerance} {
    expr {$value ne {} && abs($value - $expected) <= $tolerance}
}

# FIGURES
test codestep-worst {the worst code step is 255 to 0, whose late dip holds it out of the band until 176.8 ns} -body {
    lassign [run_post 1.2 codestep_steps.raw $sequence 1] status output
    list $status [within [figure $output code_settle_us] 0.1768 0.0005] \
        [within [figure $output code_255_0_settle_us] 0.1768 0.0005]
} -result {0 1 1}

test codestep-steps {each code step's settling time, in the order of the sequence} -body {
    lassign [run_post 1.2 codestep_steps.raw $sequence 1] status output
    list [within [figure $output code_0_255_settle_us] 0.08276 0.0005] \
        [within [figure $output code_0_127_settle_us] 0.07231 0.0005] \
        [within [figure $output code_127_128_settle_us] 0.05397 0.0005] \
        [within [figure $output code_0_255_final_v] 0.39844 0.00001] \
        [within [figure $output code_255_0_final_v] 0.0 0.00001]
} -result {1 1 1 1 1}

test codestep-range {the range step: VREF within 0.4% after 144.85 ns, VTH after 124.06 ns} -body {
    lassign [run_post 1.2 codestep_steps.raw $sequence 1] status output
    list $status [within [figure $output range_settle_us] 0.14485 0.0005] \
        [within [figure $output range_low_high_settle_us] 0.14485 0.0005] \
        [within [figure $output range_low_high_vth_settle_us] 0.12406 0.0005] \
        [within [figure $output range_low_high_final_v] 0.8 0.00001] [figure $output range_high_low_settle_us]
} -result {0 1 1 1 1 {}}

test codestep-excursion {excursions past the new level, past the old level, on VREF, and none} -body {
    lassign [run_post 1.2 codestep_steps.raw $sequence 1] status output
    list [within [figure $output code_127_128_excursion_mv] 58.44 0.01] \
        [within [figure $output code_255_0_excursion_mv] 5.0 0.01] \
        [within [figure $output code_0_255_vref_excursion_mv] 200.0 0.01] \
        [within [figure $output code_0_255_excursion_mv] 0.0 0.01] \
        [within [figure $output code_255_0_vref_excursion_mv] 0.0 0.01]
} -result {1 1 1 1 1}

# BROKEN INPUT
test codestep-unsettled {a drift to the end of a window and a late bump in the final average fail with no worst figure} -body {
    lassign [run_post 1.2 codestep_unsettled.raw $sequence 1] status output
    list $status [figure $output code_settle_us] [figure $output range_settle_us] \
        [string match "*code_0_127: *never settled*" $output] \
        [string match "*range_low_high: settled only*" $output] \
        [within [figure $output code_0_255_settle_us] 0.08276 0.0005]
} -result {1 {} {} 1 1 1}

test codestep-nan {a nan sample fails with no figure} -body {
    lassign [run_post 1.2 codestep_nan.raw $sequence 1] status output
    list $status [figure $output code_settle_us] [string match "*not finite*" $output]
} -result {1 {} 1}

test codestep-no-vref {a raw file without VREF fails with no figure} -body {
    lassign [run_post 1.2 codestep_no_vref.raw $sequence 1] status output
    list $status [figure $output code_settle_us] [string match "*no vector 'v(vref)'*" $output]
} -result {1 {} 1}

test codestep-close {a window too short for a final value fails with no figure} -body {
    lassign [run_post 1.2 codestep_close.raw {0 255} 1] status output
    list $status [figure $output code_settle_us] [string match "*window of only 95.0 ns*" $output]
} -result {1 {} 1}

test codestep-missing-file {a missing raw file fails} -body {
    lassign [run_post 1.2 no_such_file.raw $sequence 1] status output
    list $status [string match "*missing*" $output]
} -result {1 1}

# SEQUENCE
test codestep-order {a sequence that the deck did not play fails} -body {
    lassign [run_post 1.2 codestep_steps.raw {0 255 0 128 127} 1] status output
    list $status [figure $output code_settle_us] [string match "*out of the sequence*" $output]
} -result {1 {} 1}

test codestep-range-count {a missing range step fails} -body {
    lassign [run_post 1.2 codestep_steps.raw $sequence 2] status output
    list $status [figure $output range_settle_us] [string match "*5 steps where 6 were expected*" $output]
} -result {1 {} 1}

test codestep-no-supply {without SIGNOFF_VDD the logic threshold is unknown, which fails} -body {
    lassign [run_post {} codestep_steps.raw $sequence 1] status output
    list $status [figure $output code_settle_us]
} -result {1 {}}

cleanupTests
