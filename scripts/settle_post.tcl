# Usage: settle_post.tcl RAWFILE TOLERANCE FIGURE ENABLE OUTPUT ?ENABLE OUTPUT ...?
# Time from each enable edge until its output stays within TOLERANCE of its final value, and the
# output's peak after that edge over its final value.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv name tolerance figure
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder $name]]
set times [rawfile::column $raw time]

foreach {enable_name output_name} [lrange $argv 3 end] {
    set enable [rawfile::column $raw v($enable_name)]
    set output [rawfile::column $raw v($output_name)]
    lassign [measure::enable_settle $times $enable $output $tolerance] settle final
    set edge [measure::rising_edge $times $enable [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]]
    puts [format "%s = %.4f" $figure [expr {$settle * 1e6}]]
    puts [format "%s_final_v = %.5f" $output_name $final]
    puts [format "%s_peak_ratio = %.3f" $output_name [measure::peak_ratio $times $output $edge $final]]
}
