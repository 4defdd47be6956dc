set top refbuf
set pdk $::env(PDK_ROOT)/ihp-sg13g2

source [file join [file dirname [info script]] common.tcl]

load $top -quiet

# DEVICES
# Divider units, upper half (RD1 to RD4) and lower half (RD5 to RD8) in ABBA order. The divider's
# top takes VOUT_SENSE, its own wire to the VOUT pin.
set divider {
    {rd1 VOUT_SENSE DIV1} {rd5 TAP DIV5} {rd6 DIV5 DIV6} {rd2 DIV1 DIV2}
    {rd3 DIV2 DIV3} {rd7 DIV6 DIV7} {rd8 DIV7 VSS} {rd4 DIV3 TAP}
}

# The compensation, RZ and CC, sits in the divider's row beside it.
proc divider_row {units} {
    set row [list {rd_dummy_left {rppd 48 {VSS VSS}}}]
    foreach unit $units {
        lassign $unit instance plus minus
        lappend row [list $instance [list rppd 48 [list $plus $minus]]]
    }
    lappend row {rd_dummy_right {rppd 48 {VSS VSS}}}
    lappend row {rz {rppd 10 {ZERO VOUT}}} {cc1 {mim 25.5 25.5 {OUT1 ZERO}}} {cc2 {mim 25.5 25.5 {OUT1 ZERO}}}
    return $row
}

# Input pair M1 (INN) and M2 (VIN) as 16 fingers in ABBA order on shared TAIL stripes, and the
# mirror M3 and M4 as four fingers in ABBA order. The cascodes M3C and M4C are split in halves
# placed ABBA.
set P sg13_lv_pmos
set N sg13_lv_nmos
set rows [list \
    [list pmos [list \
        {msw {mos $P 5 0.13 4 {VDDA ENB VDD VDD}}} \
        {mpbc {mos $P 0.3 0.13 1 {PBIAS EN VDD VDD}}} \
        {mi1p {mos $P 0.6 0.13 1 {EN ENB VDD VDD}}} \
        {mi3p {mos $P 0.6 0.13 1 {RANGEB RANGE VDD VDD}}} \
        {mpb {mos $P 4 1 1 {PBIAS PBIAS VDDA VDDA}}} \
        {mpc {mos $P 4 1 1 {NCAS PBIAS VDDA VDDA}}} \
        {mtail {mos $P 6 1 2 {TAIL PBIAS VDDA VDDA}}} \
        {pair {mos $P 5 1 16 {MIR INN TAIL VDDA} {MIR TAIL OUT1 TAIL MIR TAIL OUT1 TAIL MIR TAIL OUT1 TAIL MIR TAIL OUT1 TAIL MIR} {INN VIN VIN INN INN VIN VIN INN INN VIN VIN INN INN VIN VIN INN}}} \
        {ml {mos $P 8 1 7 {VOUT PBIAS VDDA VDDA}}} \
    ]] \
    [list nmos [list \
        {mi1n {mos $N 0.3 0.13 1 {EN ENB VSS VSS}}} \
        {mi3n {mos $N 0.3 0.13 1 {RANGEB RANGE VSS VSS}}} \
        {mnbs {mos $N 1 0.13 1 {PBIAS EN NB VSS}}} \
        {mnb {mos $N 1 2 1 {NB IBN VSS VSS}}} \
        {mcb {mos $N 3 4 1 {NCAS NCAS VSS VSS}}} \
        {m3c_left {mos $N 8 1 1 {MIR NCAS SM1 VSS}}} \
        {m4c_left {mos $N 8 1 1 {OUT1 NCAS SM2 VSS}}} \
        {m4c_right {mos $N 8 1 1 {OUT1 NCAS SM2 VSS}}} \
        {m3c_right {mos $N 8 1 1 {MIR NCAS SM1 VSS}}} \
        {mirror {mos $N 4 2 4 {SM1 MIR VSS VSS} {SM1 VSS SM2 VSS SM1}}} \
        {mo {mos $N 5 1 2 {VOUT OUT1 VSS VSS}}} \
        {ms1 {mos $N 1 0.5 1 {FB RANGEB VOUT_SENSE VSS}}} \
        {ms2 {mos $N 1 0.5 1 {FB RANGE TAP VSS}}} \
        {mcl1 {mos $N 0.3 0.13 1 {MIR ENB VSS VSS}}} \
        {mcl2 {mos $N 0.3 0.13 1 {OUT1 ENB VSS VSS}}} \
        {mcl3 {mos $N 0.3 0.13 1 {NCAS ENB VSS VSS}}} \
        {mcl4 {mos $N 0.3 0.13 1 {TAIL ENB VSS VSS}}} \
        {mcl5 {mos $N 0.3 0.13 1 {VOUT ENB VSS VSS}}} \
    ]] \
    [list divider [divider_row $divider]] \
    [list tap_divider [list {tap_divider {tap 20 VSS}}]] \
]
set rows [subst $rows]
draw $rows {VDD VSS ENB RANGE VIN VOUT IBN FB INN VOUT_SENSE} {}

# VOUT PIN
# The load current and the feedback have their own trunks, VOUT and VOUT_SENSE, which meet only
# at the pin: both run up to a Metal5 strap above the block, and the pin is the VOUT end of it.
# So no load current flows in the wire between the pin and the divider's top or MS1.
proc via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# The kit's magicrc sets units to microns, so box values are in um.
proc label_box {name} {
    findlabel $name
    return [box values]
}

select top cell
lassign [select bbox] left bottom right ceiling
set strap_y [snap [expr {$ceiling + 1.0}]]
set trunk [dict create]
foreach net {VOUT VOUT_SENSE} {
    lassign [label_box $net] x1 y1 x2 y2
    dict set trunk $net [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase labels
    rect m4 $x1 $y2 $x2 [expr {$strap_y + 0.15}]
    via4 [expr {($x1 + $x2) / 2}] $strap_y
}
set out_x [lindex [dict get $trunk VOUT] 0]
set sense_x [lindex [dict get $trunk VOUT_SENSE] 0]
rect m5 [expr {min($out_x, $sense_x) - 0.15}] [expr {$strap_y - 0.15}] \
    [expr {max($out_x, $sense_x) + 0.15}] [expr {$strap_y + 0.15}]
box [snap [expr {$out_x - 0.15}]]um [snap [expr {$strap_y - 0.15}]]um \
    [snap [expr {$out_x + 0.15}]]um [snap [expr {$strap_y + 0.15}]]um
label VOUT c metal5

# WIRE RESISTANCE
# The wires on either side of the pin, one via a level.

save $top
set drawn [read_shapes $top.mag]
set via2s [lmap r [dict get $drawn via2] {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] \
    [expr {([lindex $r 1] + [lindex $r 3]) / 2}]}]

# Track height of a pin: the nearest Via2 on its column, above it for up pins and below for down.
proc track_y {channel px py} {
    set best {}
    foreach via $::via2s {
        lassign $via x y
        if {abs($x - $px) > 0.01} continue
        if {[string match *:up $channel] ? $y < $py : $y > $py} continue
        if {$best eq {} || abs($y - $py) < abs($best - $py)} {set best $y}
    }
    if {$best eq {}} {error "no track found above or below the pin at $px $py"}
    return $best
}

# From a pin of an instance through its stub, track and trunk to the strap.
proc path_ohm {instance net} {
    lassign [lsearch -index 0 -inline $::placed $instance] name cell ox oy
    set found {}
    foreach pin [lindex $::device($instance) 1] {
        lassign $pin pin_net px py direction layer
        if {$pin_net ne $net} continue
        set x [snap [expr {$ox + $px}]]
        set y [snap [expr {$oy + $py}]]
        foreach item $::pins {
            lassign $item channel item_net ix iy
            if {$item_net eq $net && abs($ix - $x) < 0.01 && abs($iy - $y) < 0.01} {
                lappend found [list $channel $x $y $layer]
            }
        }
    }
    if {$found eq {}} {error "$instance has no pin on $net"}
    set middle [lindex [lsort -real -index 1 $found] [expr {[llength $found] / 2}]]
    lassign $middle channel x y layer
    lassign [dict get $::trunk $net] tx
    set ty [track_y $channel $x $y]
    set ohm [expr {[wire_ohm m2 [expr {$ty - $y}] 0.2] + [wire_ohm m3 [expr {$tx - $x}] 0.3] \
        + [wire_ohm m4 [expr {$::strap_y - $ty}] 0.3] + [cut_ohm via2 1] + [cut_ohm via3 1] + [cut_ohm via4 1]}]
    if {$layer eq "m1"} {set ohm [expr {$ohm + [cut_ohm via1 1]}]}
    return $ohm
}

set strap_ohm [wire_ohm m5 [expr {$sense_x - $out_x}] 0.3]
puts [format "wire MO drain to VOUT pin: %.1f Ohm" [path_ohm mo VOUT]]
puts [format "wire ML drain to VOUT pin: %.1f Ohm" [path_ohm ml VOUT]]
puts [format "wire VOUT pin to divider top (RD1): %.1f Ohm" [expr {$strap_ohm + [path_ohm rd1 VOUT_SENSE]}]]
puts [format "wire VOUT pin to MS1: %.1f Ohm" [expr {$strap_ohm + [path_ohm ms1 VOUT_SENSE]}]]

# OUTPUT
cover_resistors
lassign [select bbox] left bottom right ceiling
puts [format "refbuf area: %.1f by %.1f um, %.0f um2" [expr {$right - $left}] [expr {$ceiling - $bottom}] \
    [expr {($right - $left) * ($ceiling - $bottom)}]]
gds write $top.gds
quit -noprompt
