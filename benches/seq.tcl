source [file join [file dirname [file normalize [info script]]] .. scripts seq_log.tcl]

proc abort {message {log ""}} {
    puts stderr "seq: $message"
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        puts stderr [read $channel]
        close $channel
    }
    exit 1
}

# Compiles and runs one testbench, and returns its figures as a dict. The model reads its
# parameter file by a path from the project's root, so vvp runs there. vvp's exit status ignores
# $error, so a line that starts with ERROR fails the bench.
proc simulate {top sources names} {
    global folder

    set binary [file join $folder $top.vvp]
    set log [file join $folder $top.log]

    if {[catch {exec iverilog -g2012 -o $binary -s $top {*}$sources >& $log}]} {
        abort "$top does not compile" $log
    }
    if {[catch {exec vvp -n $binary >& $log}]} {
        abort "$top stopped with an error" $log
    }

    set channel [open $log]
    set text [read $channel]
    close $channel

    if {[catch {seq_log::read $top $text $names} result]} {
        abort $result $log
    }
    lassign $result figures other
    foreach line $other {
        puts $line
    }
    return $figures
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/seq
}
file mkdir $folder

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { abort "missing tool: $tool" }
}

# TESTBENCHES
set bench [simulate seq_tb {rtl/wake_seq.sv model/strobe_ref.sv benches/seq_tb.sv} {failures model_errors}]
set reset [simulate seq_reset_tb {rtl/wake_seq.sv benches/seq_reset_tb.sv} {unknown_outputs failures}]

# FIGURES
puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
puts "model_errors = [dict get $bench model_errors]"
