# Usage: wake_columns.tcl RUN
# Writes wake_r0.dat and wake_r1.dat in a model bench's run folder: time (us), VTH of the model and
# of the transistor channel, and each one's error from its own final value (%), on a 1 ns grid.

source [file join [file dirname [info script]] model_bench.tcl]

set folder [lindex $argv 0]
foreach select {0 1} {
    set model [blocks::read_columns [file join $folder model_r$select.txt]]
    set raw [rawfile::read [file join $folder channel_r$select.raw]]
    set times [rawfile::column $raw time]
    set values [rawfile::column $raw v(vth)]
    set stop [lindex $times end]
    set final_transistor [measure::window_mean $times $values [expr {$stop - 0.5e-6}] $stop]
    set model_times [dict get $model time]
    set model_stop [lindex $model_times end]
    set final_model [measure::window_mean $model_times [dict get $model vth] [expr {$model_stop - 0.5e-6}] $model_stop]
    set handle [open [file join $folder wake_r$select.dat] w]
    puts $handle "# time_us vth_model vth_transistor error_model_pct error_transistor_pct"
    set index 0
    foreach t [dict get $model time] v [dict get $model vth] {
        # walk the transistor samples alongside, interpolating
        while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set transistor [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        puts $handle [format "%.4f %.6f %.6f %.4f %.4f" [expr {$t * 1e6}] $v $transistor \
            [expr {($v / $final_model - 1) * 100}] [expr {($transistor / $final_transistor - 1) * 100}]]
    }
    close $handle
}
