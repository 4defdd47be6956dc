# Model bench: the model's parameters from block runs at this corner, then the model's wake-up
# against the transistor channel's, at mid code in both ranges.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

set tolerance 0.004
set started [clock milliseconds]

if {[catch {
    blocks::prepare
    set params [blocks::model_params "the model bench"]
    set image [blocks::compile model_wake model_wake $params]

    # WAKE-UP, MODEL AGAINST TRANSISTORS
    set errors {}
    foreach select {0 1} {
        set model [blocks::model_wake $image $select]
        lassign [measure::enable_settle [dict get $model time] [dict get $model en] [dict get $model vth] $tolerance] \
            model_time model_final
        set channel [blocks::channel $select]
        lassign [measure::enable_settle [dict get $channel time] [dict get $channel en] [dict get $channel vth] $tolerance] \
            channel_time channel_final
        if {$channel_time <= 0} {
            error "transistor wake-up of range $select reads $channel_time s"
        }
        lappend errors [expr {($model_time - $channel_time) / $channel_time * 100}]
        lappend report [format "wake_r%d_us = %.4f" $select [expr {$model_time * 1e6}]]
        lappend report [format "wake_transistor_r%d_us = %.4f" $select [expr {$channel_time * 1e6}]]
        lappend report [format "vth_r%d_v = %.5f" $select $model_final]
        lappend report [format "vth_transistor_r%d_v = %.5f" $select $channel_final]
    }
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}

puts [join $report \n]
puts [format "wake_error_pct = %.2f" [measure::worst $errors]]
puts [format "bench_wall_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
