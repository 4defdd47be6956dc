package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_log.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return {}
    }
    return $value
}

# Runs the seq bench on a copy of the sources it reads, with an optional patch applied, and
# returns its exit status, its output and the run folder.
proc run_bench {{patch {}}} {
    set copy [makeDirectory seq_copy]
    file delete -force $copy
    file mkdir $copy
    foreach folder {rtl model benches scripts} {
        file copy [file join $::root $folder] $copy
    }
    if {$patch ne {}} {
        exec patch -s -p1 -d $copy -i [file join $::cases $patch]
    }
    set folder [file join $copy run]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec sh -c "cd '$copy' && '[info nameofexecutable]' benches/seq.tcl 2>&1"} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output $folder]
}

# LOG READER
test seq-log-clean {a finished log gives its counts and passes its other lines on} -body {
    lassign [seq_log::read seq_tb [case_text seq_clean.log] {failures model_errors}] figures other
    list [dict get $figures failures] [dict get $figures model_errors] [llength $other]
} -result {0 0 3}

test seq-log-error {an ERROR line from the simulator fails, whatever the counts say} -body {
    seq_log::read seq_tb [case_text seq_error.log] {failures model_errors}
} -returnCodes error -match glob -result {seq_tb: ERROR: *unknown input: range*}

test seq-log-nan {a count printed as nan is no count and fails} -body {
    seq_log::read seq_tb [case_text seq_nan_figure.log] {failures model_errors}
} -returnCodes error -match glob -result {*failures as no count*}

test seq-log-twice {a count printed twice fails} -body {
    seq_log::read seq_tb [case_text seq_twice.log] {failures model_errors}
} -returnCodes error -match glob -result {*failures twice*}

test seq-log-unfinished {a log without the testbench's last line fails} -body {
    seq_log::read seq_tb [case_text seq_unfinished.log] {failures model_errors}
} -returnCodes error -match glob -result {*did not reach its end*}

test seq-log-missing {a missing count fails} -body {
    seq_log::read seq_tb [case_text seq_no_count.log] {failures model_errors}
} -returnCodes error -match glob -result {*printed no model_errors*}

# WHOLE BENCH
test seq-bench-clean {the seq bench as committed: no failure, no unknown output, no model error} -body {
    lassign [run_bench] status output
    list $status [figure $output failures] [figure $output unknown_outputs] [figure $output model_errors]
} -result {0 0 0 0}

test seq-bench-range-z {with RANGE driven to z the bench fails, and seq_tb counts NaN samples and the model's error} -body {
    lassign [run_bench seq_range_z.patch] status output folder
    set handle [open [file join $folder seq_tb.log] r]
    set log [read $handle]
    close $handle
    list $status [string match "*seq: seq_tb: ERROR:*unknown input: range*" $output] \
        [expr {[figure $log failures] > 0}] [figure $log model_errors]
} -result {1 1 1 1}

cleanupTests
