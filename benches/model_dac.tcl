# model_dac bench: dac_r2r's bit weights at this corner, put into the model in place of the typical
# ones, and the model's INL and DNL over every code in both ranges. The other parameters come from
# model/typical.params. Gain and VBG scale every code alike, so they drop out of both figures.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

if {[catch {
    blocks::prepare
    set params [dict merge [blocks::read_params [file join $root model typical.params]] [blocks::dac]]
    set path [file join $blocks::dir model_dac.params]
    blocks::write_params $path "the model_dac bench" $params
    set image [blocks::compile model_static model_static $path]

    set columns [open [file join $blocks::dir linearity.dat] w]
    puts $columns "# code inl_r0 dnl_r0 inl_r1 dnl_r1 (LSB, DNL of the step into the code)"
    foreach select {0 1} {
        set result($select) [model_fit::linearity [blocks::model_transfer $image $select]]
    }
    for {set code 0} {$code < 256} {incr code} {
        set row [list $code]
        foreach select {0 1} {
            lappend row [format %.5f [lindex [dict get $result($select) inl] $code]]
            lappend row [expr {$code ? [format %.5f [lindex [dict get $result($select) dnl] [expr {$code - 1}]]] : "0"}]
        }
        puts $columns [join $row " "]
    }
    close $columns
} message]} {
    puts stderr "model_dac bench failed: $message"
    exit 1
}

set dnl {}
set inl {}
foreach select {0 1} {
    puts [format "dnl_r%d_lsb = %.4f" $select [dict get $result($select) dnl_worst]]
    puts [format "inl_r%d_lsb = %.4f" $select [dict get $result($select) inl_worst]]
    lappend dnl [dict get $result($select) dnl_worst]
    lappend inl [dict get $result($select) inl_worst]
}
puts [format "dnl_lsb = %.4f" [expr {abs([measure::worst $dnl])}]]
puts [format "inl_lsb = %.4f" [expr {abs([measure::worst $inl])}]]
