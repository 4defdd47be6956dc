# Threshold error in percent of full scale at each code of the channel bench, and the worst of them.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder channel.raw]]
set times [rawfile::column $raw time]

# code slots end at 3, 4, 5, 6 and 7 us; the last 0.2 us of each is averaged
set codes {32 85 128 171 224}
set errors {}
foreach gain {1 2} {
    set output [rawfile::column $raw v(vth$gain)]
    set full_scale [expr {0.4 * $gain}]
    set slot 0
    foreach code $codes {
        set stop [expr {3e-6 + $slot * 1e-6}]
        set value [measure::window_mean $times $output [expr {$stop - 0.2e-6}] $stop]
        set ideal [expr {$code * $full_scale / 256.0}]
        set error [expr {($value - $ideal) / $full_scale * 100.0}]
        puts [format "vth_g%d_c%d_v = %.5f" $gain $code $value]
        lappend errors $error
        incr slot
    }
}
puts [format "error_pct_fs = %.4f" [measure::worst $errors]]
