set top dac_r2r

source [file join [file dirname [info script]] common.tcl]

# Via array: 0.2 um cuts at 0.5 um pitch filling the box, with the metal of both sides over it.
# Returns the number of cuts.
proc cuts {layer x1 y1 x2 y2} {
    set metals [dict get {via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $layer]
    set nx [expr {max(1, int(($x2 - $x1 - 0.3) / 0.5 + 1e-6) + 1)}]
    set ny [expr {max(1, int(($y2 - $y1 - 0.3) / 0.5 + 1e-6) + 1)}]
    set cx [expr {($x1 + $x2) / 2 - ($nx - 1) * 0.25}]
    set cy [expr {($y1 + $y2) / 2 - ($ny - 1) * 0.25}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$cx + $i * 0.5}]
            set y [expr {$cy + $j * 0.5}]
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    foreach metal $metals {rect $metal $x1 $y1 $x2 $y2}
    return [expr {$nx * $ny}]
}

# Metal4 to TopMetal1 at one point, pads as in the MIM tabs of common.tcl.
proc up_to_tm1 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc tm1_link {x1 x2 y} {
    up_to_tm1 $x1 $y
    up_to_tm1 $x2 $y
    rect m6 [expr {min($x1, $x2) - 1.0}] [expr {$y - 1.0}] [expr {max($x1, $x2) + 1.0}] [expr {$y + 1.0}]
}

# Port trunks of a cell drawn by draw: net -> {x y1 y2}, read from its labels, which are then
# erased, because the nine switches would otherwise carry nine different nets named B and SW.
proc trunks {cell} {
    writeall force $cell
    set handle [open $cell.mag r]
    set result [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^rlabel metal4 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 net]} {
            dict set result $net [list [expr {($x1 + $x2) * 0.0025}] [expr {$y1 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    box -1000um -1000um 1000um 1000um
    erase labels
    writeall force $cell
    set ::shapes($cell) [read_shapes $cell.mag]
    select top cell
    set ::bbox($cell) [box values]
    return $result
}

# SWITCH
# One slice of driver, transmission gate and pull-down, drawn once and placed nine times.
set P sg13_lv_pmos
set N sg13_lv_nmos
load dac_switch -quiet
set switch_rows [subst {
    {prow {
        {mpgo {mos $P 0.15 0.13 1 {PY ON VDD VDD}}}
        {mpgb {mos $P 0.15 0.13 1 {PD B PY VDD}}}
        {mpge {mos $P 0.15 0.13 1 {PD EN PY VDD}}}
        {mpgi {mos $P 0.15 0.13 1 {PDB PD VDD VDD}}}
        {mpa {mos $P 0.15 0.13 1 {ONB B VDD VDD}}}
        {mpb {mos $P 0.15 0.13 1 {ONB EN VDD VDD}}}
        {mpd {mos $P 0.15 0.13 1 {ONB PDB VDD VDD}}}
        {mpi {mos $P 0.15 0.13 1 {ON ONB VDD VDD}}}
        {msp {mos $P 6 0.13 4 {SW ONB VREF VDD}}}
    }}
    {nrow {
        {mngo {mos $N 0.15 0.13 1 {PD ON VSS VSS}}}
        {mngb {mos $N 0.15 0.13 1 {PD B PX VSS}}}
        {mnge {mos $N 0.15 0.13 1 {PX EN VSS VSS}}}
        {mngi {mos $N 0.15 0.13 1 {PDB PD VSS VSS}}}
        {mna {mos $N 0.15 0.13 1 {ONB B ND VSS}}}
        {mnb {mos $N 0.15 0.13 1 {ND EN NE VSS}}}
        {mnd {mos $N 0.15 0.13 1 {NE PDB VSS VSS}}}
        {mni {mos $N 0.15 0.13 1 {ON ONB VSS VSS}}}
        {msg {mos $N 3.2 0.13 1 {SW PD VSS VSS}}}
        {msn {mos $N 8 0.5 2 {VREF ON SW VSS}}}
    }}
}]
set pins {}
set placed {}
draw $switch_rows {VDD VSS EN B VREF SW} {}
set switch [trunks dac_switch]

# The slice's own via3 on each trunk, where its tracks join it.
set joints [dict create]
foreach rect [dict get [read_shapes dac_switch.mag] via3] {
    lassign $rect x1 y1 x2 y2
    dict for {net trunk} $switch {
        if {abs(($x1 + $x2) / 2 - [lindex $trunk 0]) < 0.15} {dict lappend joints $net [expr {($y1 + $y2) / 2}]}
    }
}

# ENABLE INVERTER
load dac_enable -quiet
set pins {}
set placed {}
draw [subst {{row {
    {mpe {mos $P 0.15 0.13 1 {EN ENB VDD VDD}}}
    {mne {mos $N 0.15 0.13 1 {EN ENB VSS VSS}}}
}}}] {VDD VSS EN ENB} {}
set enable [trunks dac_enable]

# TOP CELL
load $top
set pins {}
set placed {}
set extblocks {}

# SWITCH COLUMN
# Nine slices, MSB at the bottom and the termination at the top, 2 um apart. Each switch output
# leaves in the gap below its slice.
lassign $bbox(dac_switch) sx1 sy1 sx2 sy2
set slice_pitch [expr {$sy2 - $sy1 + 2.0}]
set slices {7 6 5 4 3 2 1 0 T}
set index 0
foreach bit $slices {
    set oy [expr {$index * $slice_pitch + 2.0 - $sy1}]
    place dac_switch 0 $oy
    dict set slice_y $bit $oy
    dict set switch_out $bit [expr {$oy + $sy1 - 1.0}]
    incr index
}
set column_top [expr {[dict get $slice_y T] + $sy2}]
set pin_y -50.0

# Port lines: each port trunk of the slice runs through all nine on its own Metal4 slot.
foreach net {VDD VSS EN VREF} {
    lassign [dict get $switch $net] x
    set low [expr {$net eq "EN" ? [dict get $slice_y 7] + $sy1 : $pin_y}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$column_top + 12.0}]
}

# VREF AND VSS STRAPS
# Both 3 um Metal5 with their pins at the same height, and each slice taps both with eight
# Via4 cuts over the same span, so every leg sees the same wire to VREF as to VSS.
set strap_width 3.0
set tap_y1 -18.0
set tap_y2 -14.5
foreach net {VREF VSS} {
    lassign [dict get $switch $net] x
    rect m5 [expr {$x - $strap_width / 2}] $pin_y [expr {$x + $strap_width / 2}] $column_top
    foreach bit $slices {
        set oy [dict get $slice_y $bit]
        for {set y $tap_y1} {$y <= $tap_y2 + 1e-6} {set y [expr {$y + 0.5}]} {
            rect via4 [expr {$x - 0.1}] [expr {$oy + $y - 0.1}] [expr {$x + 0.1}] [expr {$oy + $y + 0.1}]
        }
    }
}
set tap_count [expr {int(($tap_y2 - $tap_y1) / 0.5 + 1e-6) + 1}]

# BIT INPUTS
# Each bit leaves on TopMetal1 to the left edge. The termination's bit goes to the VSS strap.
lassign [dict get $switch B] bx by1 by2
set b_local [expr {($by1 + $by2) / 2}]
foreach bit $slices {
    set y [expr {[dict get $slice_y $bit] + $b_local}]
    if {$bit eq "T"} {
        lassign [dict get $switch VSS] vx
        tm1_link $bx $vx $y
        continue
    }
    up_to_tm1 $bx $y
    rect m6 -4.0 [expr {$y - 1.0}] [expr {$bx + 1.0}] [expr {$y + 1.0}]
    box -4um [snap [expr {$y - 1.0}]]um -2um [snap [expr {$y + 1.0}]]um
    label B$bit c metal6
}

# ENABLE INVERTER, above the column
lassign $bbox(dac_enable) ex1 ey1 ex2 ey2
set enable_y [expr {$column_top + 14.0 - $ey1}]
place dac_enable [expr {-$ex1}] $enable_y
set link_y [expr {$column_top + 4.0}]
foreach net {EN VDD VSS} {
    lassign [dict get $enable $net] x y1 y2
    set ix [expr {$x - $ex1}]
    rect m4 [expr {$ix - 0.15}] $link_y [expr {$ix + 0.15}] [expr {$enable_y + $y2}]
    lassign [dict get $switch $net] cx
    tm1_link $ix $cx $link_y
    set link_y [expr {$link_y + 4.0}]
}
lassign [dict get $enable ENB] x y1 y2
set ix [expr {$x - $ex1}]
rect m4 [expr {$ix - 0.15}] [expr {$enable_y + $y1}] [expr {$ix + 0.15}] [expr {$enable_y + $y2}]
box [snap [expr {$ix - 0.15}]]um [snap [expr {$enable_y + $y1}]]um [snap [expr {$ix + 0.15}]]um [snap [expr {$enable_y + $y2}]]um
label ENB c metal4

# LADDER ARRAY
# One row of 2 um rppd units, centre outwards: RS7, the MSB leg, then series units and legs in
# turn, the lower legs, the termination and a dummy at each end. A leg's first unit (A) is left
# of the centre and its second (B) right of it, at the same distance. Every unit has its upper
# pad first: A units MID over SW, B units MID over their node, series units Nk over N(k-1).
set units {
    {dummy_left 310 VSS VSS} {RT1 310 MIDT SWT} {RL0A 310 MID0 SW0} {RL1A 310 MID1 SW1}
    {RL2A 310 MID2 SW2} {RL3A 310 MID3 SW3} {RL4A 310 MID4 SW4} {RS2 310.7 N2 N1}
    {RL5A 310 MID5 SW5} {RS4 310.7 N4 N3} {RL6A 310 MID6 SW6} {RS6 310.7 N6 N5}
    {RL7A 310 MID7 SW7} {RS7 310.7 VOUT N6} {RL7B 310 MID7 VOUT} {RS5 310.7 N5 N4}
    {RL6B 310 MID6 N6} {RS3 310.7 N3 N2} {RL5B 310 MID5 N5} {RS1 310.7 N1 N0}
    {RL4B 310 MID4 N4} {RL3B 310 MID3 N3} {RL2B 310 MID2 N2} {RL1B 310 MID1 N1}
    {RL0B 310 MID0 N0} {RT0 310 MIDT N0} {dummy_right 310 VSS VSS}
}
set unit_pitch 3.2
set array_x [expr {$sx2 + 8.0}]
set outs [dict values $switch_out]
set array_y [expr {([tcl::mathfunc::min {*}$outs] + [tcl::mathfunc::max {*}$outs]) / 2}]
set column 0
foreach unit $units {
    lassign $unit instance length upper lower
    set x [expr {$array_x + $column * $unit_pitch}]
    lassign [rppd $length [list $upper $lower] 2] cell unit_pins
    place $cell $x $array_y
    lappend placed [list $instance $cell $x $array_y]
    dict set unit_x $instance $x
    foreach pin $unit_pins {
        lassign $pin net px py direction
        lappend ends [list $instance $net [expr {$x + $px}] [expr {$array_y + $py}] $direction]
    }
    incr column
}
set array_right [expr {$array_x + ($column - 1) * $unit_pitch}]

# Crossings: the upper pad of each series unit drops on Metal4 over its own unit to its node's
# track below the array. A leg's switch wire comes down on Metal4 over its A unit.
set crossing_width 2.0
set switch_wire_width 1.4
set track_pitch_array 2.0
set upper_order {MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0 MIDT VSS}
set lower_order {N6 N5 N4 N3 N2 N1 N0 VOUT VSS}
set top_pad -1e9
set bottom_pad 1e9
foreach end $ends {
    lassign $end instance net x y direction
    if {$direction eq "up"} {set top_pad [expr {max($top_pad, $y)}]} else {set bottom_pad [expr {min($bottom_pad, $y)}]}
}
set k 0
foreach net $upper_order {
    dict set track_y up $net [expr {$top_pad + 3.0 + $k * $track_pitch_array}]
    incr k
}
set k 0
foreach net $lower_order {
    dict set track_y down $net [expr {$bottom_pad - 3.0 - $k * $track_pitch_array}]
    incr k
}

# Pad stacks: Metal2 out of the pad, Via2 and Via3 arrays, Metal4 on top.
proc pad_stack {x y direction} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set y1 [expr {min($y, $y + $sign * 1.6)}]
    set y2 [expr {max($y, $y + $sign * 1.6)}]
    rect m2 [expr {$x - 0.93}] $y1 [expr {$x + 0.93}] $y2
    set box [list [expr {$x - 0.9}] [expr {$y1 + 0.2}] [expr {$x + 0.9}] [expr {$y2 - 0.1}]]
    if {$direction eq "down"} {set box [list [expr {$x - 0.9}] [expr {$y1 + 0.1}] [expr {$x + 0.9}] [expr {$y2 - 0.2}]]}
    set n2 [cuts via2 {*}$box]
    set n3 [cuts via3 {*}$box]
    return [list $n2 $n3 [expr {$y + $sign * 1.6}]]
}

# Wiring of each pad, with the resistance of its own piece.
set stub_width 1.0
foreach end $ends {
    lassign $end instance net x y direction
    set series [string match RS* $instance]
    if {$direction eq "up" && $series} {
        lassign [pad_stack $x $y up] n2 n3 y_end
        set y_track [dict get $track_y down $net]
        rect m4 [expr {$x - $crossing_width / 2}] [expr {$y_track - 0.5}] [expr {$x + $crossing_width / 2}] $y_end
        set n3b [cuts via3 [expr {$x - $crossing_width / 2}] [expr {$y_track - 0.5}] [expr {$x + $crossing_width / 2}] [expr {$y_track + 0.5}]]
        dict set crossing $net [list $x [expr {[cut_ohm via2 $n2] + [cut_ohm via3 $n3] + [cut_ohm via3 $n3b] + [wire_ohm m4 [expr {$y_end - $y_track}] $crossing_width]}]]
        continue
    }
    if {$direction eq "down" && [string match SW* $net]} {
        lassign [pad_stack $x $y down] n2 n3 y_end
        set bit [string range $net 2 end]
        set y_out [dict get $switch_out $bit]
        set half [expr {$switch_wire_width / 2}]
        rect m4 [expr {$x - $half}] $y_end [expr {$x + $half}] [expr {$y_out + 0.5}]
        set n3b [cuts via3 [expr {$x - $half}] [expr {$y_out - 0.5}] [expr {$x + $half}] [expr {$y_out + 0.5}]]
        lassign [dict get $switch SW] sw_x sw_y1
        set oy [dict get $slice_y $bit]
        rect m3 [expr {$sw_x - 0.5}] [expr {$y_out - 0.5}] [expr {$x + $half}] [expr {$y_out + 0.5}]
        rect m4 [expr {$sw_x - 0.15}] [expr {$y_out - 0.5}] [expr {$sw_x + 0.15}] [expr {$oy + $sw_y1 + 0.3}]
        foreach dy {-0.25 0.25} {
            rect via3 [expr {$sw_x - 0.1}] [expr {$y_out + $dy - 0.1}] [expr {$sw_x + 0.1}] [expr {$y_out + $dy + 0.1}]
        }
        set ohm [expr {[cut_ohm via2 $n2] + [cut_ohm via3 $n3] + [cut_ohm via3 $n3b] + [cut_ohm via3 2] \
            + [wire_ohm m4 [expr {$y_out - $y_end}] $switch_wire_width] + [wire_ohm m3 [expr {$x - $sw_x}] 1.0] \
            + [wire_ohm m4 [expr {$oy + $sw_y1 - $y_out}] 0.3]}]
        dict set switch_wire $bit $ohm
        continue
    }
    set y_track [dict get $track_y $direction $net]
    set half [expr {$stub_width / 2}]
    if {$direction eq "up"} {
        rect m2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y_track + 0.5}]
    } else {
        rect m2 [expr {$x - $half}] [expr {$y_track - 0.5}] [expr {$x + $half}] [expr {$y + 0.15}]
    }
    set n2 [cuts via2 [expr {$x - $half}] [expr {$y_track - 0.5}] [expr {$x + $half}] [expr {$y_track + 0.5}]]
    dict set stub $instance:$direction [list $x [expr {[cut_ohm via2 $n2] + [wire_ohm m2 [expr {$y_track - $y}] $stub_width]}]]
    dict lappend track_x $direction:$net $x
}

# Tracks: Metal3, 1 um, from end to end of their pads and crossings.
dict for {net xy} $crossing {
    dict lappend track_x down:$net [lindex $xy 0]
}
dict lappend track_x down:VSS [lindex [dict get $switch VSS] 0]
dict for {key xs} $track_x {
    lassign [split $key :] direction net
    set y [dict get $track_y $direction $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.5}]
}

# Dummies: both pads on VSS, the upper track joined to the lower one over the left dummy, and
# the lower track to the VSS line of the switch column.
set dx [dict get $unit_x dummy_left]
set y_up [dict get $track_y up VSS]
set y_down [dict get $track_y down VSS]
rect m4 [expr {$dx - 0.5}] [expr {$y_down - 0.5}] [expr {$dx + 0.5}] [expr {$y_up + 0.5}]
cuts via3 [expr {$dx - 0.5}] [expr {$y_up - 0.5}] [expr {$dx + 0.5}] [expr {$y_up + 0.5}]
cuts via3 [expr {$dx - 0.5}] [expr {$y_down - 0.5}] [expr {$dx + 0.5}] [expr {$y_down + 0.5}]
lassign [dict get $switch VSS] vx
rect via3 [expr {$vx - 0.1}] [expr {$y_down - 0.1}] [expr {$vx + 0.1}] [expr {$y_down + 0.1}]

# PINS
foreach net {VREF VSS} {
    lassign [dict get $switch $net] x
    box [snap [expr {$x - $strap_width / 2}]]um [snap $pin_y]um [snap [expr {$x + $strap_width / 2}]]um [snap [expr {$pin_y + 2.0}]]um
    label $net c metal5
}
lassign [dict get $switch VDD] x
box [snap [expr {$x - 0.15}]]um [snap $pin_y]um [snap [expr {$x + 0.15}]]um [snap [expr {$pin_y + 2.0}]]um
label VDD c metal4
set vx [lindex [dict get $crossing VOUT] 0]
box [snap [expr {$vx - 1.0}]]um [snap [expr {$array_y - 10.0}]]um [snap [expr {$vx + 1.0}]]um [snap [expr {$array_y + 10.0}]]um
label VOUT c metal4

# PATH RESISTANCE
# From each slice's trunk to the VREF and VSS pins: the trunk from the slice's own Via3 nearest
# the taps, the taps and the strap. The wiring inside the slice is the same in all nine.
set tap_mid [expr {($tap_y1 + $tap_y2) / 2}]
puts "ladder: sheet and cut resistance from the process specification (targets)"
foreach bit $slices {
    set oy [dict get $slice_y $bit]
    set line "ladder leg $bit:"
    foreach net {VREF VSS} {
        set joint [lindex [lsort -real -command {apply {{a b} {expr {abs($a - $::tap_mid) < abs($b - $::tap_mid) ? -1 : 1}}}} [dict get $joints $net]] 0]
        set ohm [expr {[cut_ohm via3 1] + [wire_ohm m4 [expr {$joint - $tap_mid}] 0.3] + [cut_ohm via4 $tap_count] \
            + [wire_ohm m5 [expr {$oy + $tap_mid - $pin_y}] $strap_width]}]
        dict set path $bit $net $ohm
        append line [format " %s %.2f Ohm," $net $ohm]
    }
    set difference [expr {[dict get $path $bit VREF] - [dict get $path $bit VSS]}]
    append line [format " VREF - VSS %+.2f Ohm, switch wire %.2f Ohm" $difference [dict get $switch_wire $bit]]
    puts $line
}

# Series wiring: from the upper pad of RSk to the lower pad of RS(k+1), the crossing, the lower
# track between them and the stub. The legs' node wiring is printed beside it.
for {set k 1} {$k <= 7} {incr k} {
    set node [expr {$k == 7 ? "VOUT" : "N$k"}]
    lassign [dict get $crossing $node] cx ohm
    set y [dict get $track_y down $node]
    set line [format "ladder node %s: crossing %.2f Ohm" $node $ohm]
    if {$k < 7} {
        lassign [dict get $stub RS[expr {$k + 1}]:down] sx stub_ohm
        set series [expr {$ohm + [wire_ohm m3 [expr {$sx - $cx}] 1.0] + $stub_ohm}]
        append line [format ", series wire RS%d to RS%d %.2f Ohm" $k [expr {$k + 1}] $series]
    }
    set leg [expr {$k == 7 ? "RL7B" : "RL${k}B"}]
    lassign [dict get $stub $leg:down] lx leg_ohm
    append line [format ", leg %s to the crossing %.2f Ohm" $leg [expr {$leg_ohm + [wire_ohm m3 [expr {$lx - $cx}] 1.0]}]]
    puts $line
}
lassign [dict get $stub RS1:down] sx stub_ohm
puts [format "ladder node N0: RS1 stub %.2f Ohm" $stub_ohm]
foreach k {0 1 2 3 4 5 6 7 T} {
    set a [expr {$k eq "T" ? "RT1" : "RL${k}A"}]
    set b [expr {$k eq "T" ? "RT0" : "RL${k}B"}]
    set net [expr {$k eq "T" ? "MIDT" : "MID$k"}]
    lassign [dict get $stub $a:up] ax a_ohm
    lassign [dict get $stub $b:up] bx b_ohm
    puts [format "ladder leg %s middle: %.2f Ohm" $k [expr {$a_ohm + $b_ohm + [wire_ohm m3 [expr {$bx - $ax}] 1.0]}]]
}

# OUTPUT
cover_resistors
puts "ladder: block [box size] um"
gds write $top.gds
quit -noprompt
