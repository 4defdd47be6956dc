# Settling time of the DAC output from the EN edge, for both wake-up cases of the wake bench.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder wake.raw]]
set times [rawfile::column $raw time]
set stop [lindex $times end]

foreach case {1 2} {
    set enable [rawfile::column $raw v(en$case)]
    set high [tcl::mathfunc::max {*}$enable]
    set edge [measure::rising_edge $times $enable [expr {$high / 2}]]
    set output [rawfile::column $raw v(vth$case)]

    # final value as the mean of the last 0.5 us
    set final [measure::window_mean $times $output [expr {$stop - 0.5e-6}] $stop]
    set settle [measure::settle_time $times $output $edge $final 0.004]
    puts [format "t_settle_us = %.4f" [expr {$settle * 1e6}]]
    puts [format "vth_final_v = %.5f" $final]
}
