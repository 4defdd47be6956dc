package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts duty_post.tcl]
set cases [file join $root tests cases]

# Runs the post script on a case and returns its exit status and output.
proc run_post {vdd name args} {
    global script cases env
    array unset env SIGNOFF_DIR
    if {$vdd eq {}} {
        array unset env SIGNOFF_VDD
    } else {
        set env(SIGNOFF_VDD) $vdd
    }
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] {*}$args 2>@1} output]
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
test duty-worst {the worst margin is cycle 2, -0.0972 us, so ready before settling reads negative} -body {
    lassign [run_post 1.2 duty_cycles.raw 0.004 3] status output
    list $status [within [figure $output ready_margin_us] -0.0972 0.0002]
} -result {0 1}

test duty-sleeps {en is low 400 ns between cycles 1 and 2 and between 2 and 3} -body {
    lassign [run_post 1.2 duty_cycles.raw 0.004 3] status output
    list $status [within [figure $output sleep1_ns] 400.0 0.01] [within [figure $output sleep2_ns] 400.0 0.01] \
        [figure $output sleep3_ns]
} -result {0 1 1 {}}

test duty-cycles {each cycle's settling time and margin, in cycle order} -body {
    lassign [run_post 1.2 duty_cycles.raw 0.004 3] status output
    list [within [figure $output cycle1_settle_us] 0.2761 0.0002] \
        [within [figure $output cycle1_margin_us] 0.7239 0.0002] \
        [within [figure $output cycle2_settle_us] 0.3972 0.0002] \
        [within [figure $output cycle3_settle_us] 0.1104 0.0002] \
        [within [figure $output cycle3_margin_us] 0.8896 0.0002] \
        [within [figure $output cycle2_vth_v] 0.2 0.00001]
} -result {1 1 1 1 1 1}

# BROKEN INPUT
test duty-no-ready {a cycle without ready fails with no figure} -body {
    lassign [run_post 1.2 duty_no_ready.raw 0.004 3] status output
    list $status [figure $output ready_margin_us]
} -result {1 {}}

test duty-missing-cycle {fewer en cycles than asked for fails with no figure} -body {
    lassign [run_post 1.2 duty_cycles.raw 0.004 4] status output
    list $status [figure $output ready_margin_us]
} -result {1 {}}

test duty-garbled {a garbled raw file fails with no figure} -body {
    lassign [run_post 1.2 duty_garbled.raw 0.004 3] status output
    list $status [figure $output ready_margin_us] [string match "*not a number*" $output]
} -result {1 {} 1}

test duty-missing-file {a missing raw file fails} -body {
    lassign [run_post 1.2 no_such_file.raw 0.004 3] status output
    list $status [string match "*missing*" $output]
} -result {1 1}

test duty-no-supply {without SIGNOFF_VDD the logic threshold is unknown, which fails} -body {
    lassign [run_post {} duty_cycles.raw 0.004 3] status output
    list $status [figure $output ready_margin_us]
} -result {1 {}}

test duty-wrong-file {a raw file without en, pre and ready fails} -body {
    lassign [run_post 1.2 exp_settle.raw 0.004 1] status output
    list $status [string match "*no vector*" $output]
} -result {1 1}

cleanupTests
