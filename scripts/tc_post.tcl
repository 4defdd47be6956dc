# Box-method drift of the 0.8 V output and of the bandgap voltage over the tc bench's sweep.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set raw [rawfile::read [file join $folder tc.raw]]
set temperatures [rawfile::column $raw temp]
if {[tcl::mathfunc::min {*}$temperatures] > -40 || [tcl::mathfunc::max {*}$temperatures] < 85} {
    error "tc sweep does not reach -40 and 85 C"
}
set room [lsearch -exact -real $temperatures 25]
if {$room < 0} {
    error "tc sweep has no point at 25 C"
}
set hot [lsearch -exact -real $temperatures 85]
if {$hot < 0} {
    error "tc sweep has no point at 85 C"
}

puts [format "tc_ppm = %.3f" [measure::box_drift $temperatures [rawfile::column $raw v(vref)]]]
puts [format "tc_vbg_ppm = %.3f" [measure::box_drift $temperatures [rawfile::column $raw v(vbg)]]]
puts [format "vbg_25c_v = %.5f" [lindex [rawfile::column $raw v(vbg)] $room]]

# NPN BIAS
# Against the model card's stated valid VBE range of 0.65 to 0.96 V
foreach {device column} {q1 v(vbe_q1) q2 v(vbe_q2)} {
    set values [rawfile::column $raw $column]
    puts [format "vbe_%s_room_v = %.4f" $device [lindex $values $room]]
    puts [format "vbe_%s_hot_v = %.4f" $device [lindex $values $hot]]
}
