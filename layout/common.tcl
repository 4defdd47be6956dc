# GRID AND PITCHES
set grid 0.005
set gap 1.2
set track_pitch 0.6
set trunk_pitch 0.8
set channel_margin 0.8
set narrow_ring 1.0

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# VIAS
# Pads follow the wiring rules: 5 nm on one pair of sides and 45 nm on the other around the
# 0.2 um contact. Metal1 pads lie across a Via1 and Metal2 pads along it, so that the pad on a
# gate contact keeps its distance to the drain and source stripes of short devices.
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
}

# GENERATED DEVICES
# One cell is generated for each distinct parameter set and read back from its .mag file.
proc generate {kind params} {
    set key "$kind $params"
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$params
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $cell
    set ::generated($key) $cell
    set ::shapes($cell) [read_shapes $cell.mag]
    return $cell
}

# Rectangles of a .mag file in um, as a dict of layer -> {x1 y1 x2 y2} list.
proc read_shapes {path} {
    set handle [open $path r]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {checkpaint properties labels end}} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc place {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    if {[info exists ::extra($cell)]} {
        foreach {layer rects} $::extra($cell) {
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            }
        }
    }
}

# Rectangles of a cell, its own and the wiring drawn around it.
proc outline {cell} {
    set rects [concat {*}[dict values $::shapes($cell)]]
    if {[info exists ::extra($cell)]} {
        lappend rects {*}[concat {*}[dict values $::extra($cell)]]
    }
    return [bounds $rects]
}

# DEVICE KINDS
# Each returns {cell pins}, where a pin is {net x y direction layer} in the cell's own
# coordinates: layer m1 pins get a Via1, m2 pins are already on Metal2.
proc mos {kind w l nf nets {stripes {}} {gates {}}} {
    lassign $nets drain gate source body
    set joined [expr {$gates eq {}}]
    set narrow [expr {$w < 0.5}]
    if {$stripes eq {}} {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$k % 2 == 0 ? $drain : $source}]
        }
    }
    # A narrow device takes its stripe vias out to the sides, so its ring moves out to clear them.
    set params [list w $w l $l nf $nf guard 1 conn_gates $joined topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
    if {$narrow} {lappend params set_x_to_guard $::narrow_ring}
    set cell [generate $kind $params]
    set shapes $::shapes($cell)
    set diff [expr {$kind eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    set tap [expr {$kind eq "sg13_lv_pmos" ? "nsubdiffcont" : "psubdiffcont"}]
    set pins {}

    # drain and source stripes from the left, drain first unless listed
    # Their vias sit as high as the upper gate contact allows, away from the lower one.
    set lift [expr {max(0.0, $w / 2 - 0.145)}]
    set side -1
    set bridges {}
    foreach stripe [lsort -real -index 0 [dict get $shapes $diff]] net $stripes {
        lassign $stripe x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {$narrow} {
            set y [expr {($y1 + $y2) / 2}]
            set via [expr {$x + $side * 0.45}]
            lappend bridges [list [expr {min($x, $via)}] [expr {$y - 0.105}] [expr {max($x, $via)}] [expr {$y + 0.105}]]
            lappend pins [list $net $via $y up m1]
            set side 1
        } else {
            lappend pins [list $net $x $lift up m1]
        }
    }

    # upper gate contacts get Metal1 to the minimum area
    set contacts [lsort -real -index 1 [dict get $shapes polycont]]
    set extra {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        if {$y1 > 0 && $x2 - $x1 < 0.5} {lappend extra [list [expr {$x1 - 0.23}] $y1 [expr {$x2 + 0.23}] $y2]}
    }

    # gates from their lower contacts, one for all when they are joined
    set lower {}
    foreach contact $contacts {
        if {[lindex $contact 1] < 0} {lappend lower $contact}
    }
    if {$joined} {
        set lower [lrange $lower 0 0]
        set gates [list $gate]
    }
    foreach contact [lsort -real -index 0 $lower] net $gates {
        lassign $contact x1 y1 x2 y2
        lappend pins [list $net [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] down m1]
    }
    set ::extra($cell) [list m1 [concat $extra $bridges]]

    # body from the lower left corner of the guard ring
    lassign [bounds [dict get $shapes $tap]] x1 y1 x2 y2
    lappend pins [list $body [expr {$x1 + 0.08}] [expr {$y1 + 0.02}] down m1]
    return [list $cell $pins]
}

proc rppd {l nets {w 0.5}} {
    lassign $nets plus minus
    set cell [generate rppd [list w $w l $l guard 0 bar 0]]
    set pads [lsort -real -index 1 [dict get $::shapes($cell) metal2]]
    lassign [lindex $pads end] x1 y1 x2 y2
    set pins [list [list $plus [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] up m2]]
    lassign [lindex $pads 0] x1 y1 x2 y2
    lappend pins [list $minus [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] down m2]
    lappend ::extblocks [list $cell [bounds [concat {*}[dict values $::shapes($cell)]]]]
    return [list $cell $pins]
}

# Substrate tie: a contacted p+ strip with its Metal1, drawn once for each length.
proc tap {length nets} {
    set cell tap_[string map {. p} $length]
    if {![info exists ::shapes($cell)]} {
        load $cell -quiet
        rect psd -0.1 -0.25 [expr {$length + 0.1}] 0.25
        rect psc 0 -0.08 $length 0.08
        rect m1 -0.05 -0.13 [expr {$length + 0.05}] 0.13
        writeall force $cell
        load $::top
        set ::shapes($cell) [read_shapes $cell.mag]
    }
    set pins {}
    foreach x [list 0.3 [expr {$length - 0.3}]] {
        lappend pins [list [lindex $nets 0] $x 0.0 up m1]
    }
    return [list $cell $pins]
}

# MIM capacitor: the bottom plate (Metal5) and the top plate (TopMetal1) each leave by a tab
# below the cell and drop to Metal2 through a via stack.
proc mim {w l nets} {
    lassign $nets top bottom
    set cell [generate cap_cmim [list w $w l $l]]
    lassign [bounds [dict get $::shapes($cell) metal5]] x1 y1 x2 y2
    set bx [expr {$x1 + 2.0}]
    set by [expr {$y1 - 1.2}]
    set tx [expr {$x2 - 3.0}]
    set ty [expr {$y1 - 3.2}]
    set extra [dict create]
    dict lappend extra m5 [list [expr {$bx - 0.6}] [expr {$by - 0.6}] [expr {$bx + 0.6}] [expr {$y1 + 0.2}]]
    dict lappend extra m6 [list [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$y1 + 2.0}]]
    dict lappend extra m5 [list [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$tx + 0.6}] [expr {$ty + 0.6}]]
    dict lappend extra via5 [list [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]]
    foreach {x y} [list $bx $by $tx $ty] {
        foreach layer {via4 via3 via2} {
            dict lappend extra $layer [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        }
        foreach layer {m4 m3 m2} {
            dict lappend extra $layer [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
        }
    }
    set ::extra($cell) $extra
    return [list $cell [list [list $top $tx $ty down m2] [list $bottom $bx $by down m2]]]
}

# PLACEMENT AND WIRING
# rows: top to bottom, each {name {{instance command} ...}}. Devices sit on the row's floor,
# left to right. Up pins run into the channel above their row and down pins into the one
# below. Each net that meets more than one channel, and each port, gets a Metal4 trunk in the
# free slot nearest the middle of its pins. In a channel, nets whose spans do not meet share
# a track, taken from the left edge. Loud nets (full-swing edges while the core runs) keep an
# empty track and an empty trunk slot on each side.
proc draw {rows ports loud} {
    global gap track_pitch trunk_pitch channel_margin

    # DEVICES AND COLUMNS
    set right 0.0
    set blocked {}
    foreach row $rows {
        lassign $row name devices
        set x 0.0
        foreach device $devices {
            lassign $device instance command
            set ::device($instance) [{*}$command]
            lassign $::device($instance) cell pins
            lassign [outline $cell] x1 y1 x2 y2
            set ox [snap [expr {$x - $x1}]]
            dict set columns $instance $ox
            if {[info exists ::extra($cell)] && [dict exists $::extra($cell) m4]} {
                foreach r [dict get $::extra($cell) m4] {
                    lappend blocked [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2}]
                }
            }
            foreach pin $pins {
                lassign $pin net px py direction layer
                dict lappend nets $net [expr {$ox + $px}]
                dict set channels $name:$direction $net {}
            }
            set x [expr {$x + $x2 - $x1 + $gap}]
        }
        set right [expr {max($right, $x)}]
    }

    # TRUNKS
    set count [dict create]
    dict for {channel members} $channels {
        foreach net [dict keys $members] {dict incr count $net}
    }
    set taken $blocked
    set trunks [dict create]
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] < 2 && $net ni $ports} continue
        set xs [lsort -real [dict get $nets $net]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        set room [expr {$net in $loud ? 2 : 1}]
        set best {}
        for {set slot 0} {$slot * $trunk_pitch < $right} {incr slot} {
            set x [expr {$slot * $trunk_pitch + 0.4}]
            set clear 1
            foreach busy $taken {
                if {abs($busy - $x) < $room * $trunk_pitch - 0.01} {set clear 0; break}
            }
            if {$clear && ($best eq {} || abs($x - $want) < abs($best - $want))} {set best $x}
        }
        dict set trunks $net $best
        lappend taken $best
        if {$net in $loud} {
            lappend taken [expr {$best - $trunk_pitch}] [expr {$best + $trunk_pitch}]
        }
    }

    # SPANS
    foreach row $rows {
        lassign $row name devices
        foreach device $devices {
            set instance [lindex $device 0]
            foreach pin [lindex $::device($instance) 1] {
                lassign $pin net px py direction layer
                dict lappend spans $name:$direction|$net [expr {[dict get $columns $instance] + $px}]
            }
        }
    }
    set tracks [dict create]
    dict for {channel members} $channels {
        set intervals {}
        foreach net [dict keys $members] {
            set xs [dict get $spans $channel|$net]
            if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
            lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ends {}
        set quiet {}
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net low high
            if {$net in $loud} {
                lappend quiet $net
                continue
            }
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $low - 1.2} {incr k}
            if {$k == [llength $ends]} {lappend ends $high} else {lset ends $k $high}
            dict set tracks $channel $net $k
        }
        set k [llength $ends]
        foreach net $quiet {
            incr k
            dict set tracks $channel $net $k
            incr k
        }
        dict set heights $channel [expr {max($k, [llength $ends])}]
    }

    # ROWS
    set y 0.0
    foreach row $rows {
        lassign $row name devices
        set y [channel_rows tracks $name:up $y [expr {[dict exists $heights $name:up] ? [dict get $heights $name:up] : 0}]]
        set height 0.0
        foreach device $devices {
            lassign [outline [lindex $::device([lindex $device 0]) 0]] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set floor [expr {$y - $height}]
        foreach device $devices {
            set instance [lindex $device 0]
            lassign $::device($instance) cell pins
            lassign [outline $cell] x1 y1 x2 y2
            set ox [dict get $columns $instance]
            set oy [snap [expr {$floor - $y1}]]
            place $cell $ox $oy
            lappend ::placed [list $instance $cell $ox $oy]
            foreach pin $pins {
                lassign $pin net px py direction layer
                lappend ::pins [list $name:$direction $net [snap [expr {$ox + $px}]] [snap [expr {$oy + $py}]] $layer]
            }
        }
        set y [channel_rows tracks $name:down $floor [expr {[dict exists $heights $name:down] ? [dict get $heights $name:down] : 0}]]
    }

    # STUBS
    foreach pin $::pins {
        lassign $pin channel net px py layer
        set ty [dict get $tracks $channel $net]
        if {$layer eq "m1"} {via1 $px $py}
        rect m2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.145}] [expr {$px + 0.1}] [expr {max($py, $ty) + 0.145}]
        via2 $px $ty
    }

    # TRACKS
    dict for {channel members} $tracks {
        dict for {net ty} $members {
            set xs [dict get $spans $channel|$net]
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
                via3 [dict get $trunks $net] $ty
                dict lappend levels $net $ty
            }
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.15}]
        }
    }
    dict for {net tx} $trunks {
        set ys [dict get $levels $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m4 [expr {$tx - 0.15}] $low [expr {$tx + 0.15}] $high
        if {$net in $ports} {
            box [snap [expr {$tx - 0.15}]]um [snap $low]um [snap [expr {$tx + 0.15}]]um [snap $high]um
            label $net c metal4
        }
    }
}

# Turns a channel's track numbers into heights below top, and returns the channel's floor.
proc channel_rows {tracksVar channel top count} {
    upvar $tracksVar tracks
    global track_pitch channel_margin
    if {[dict exists $tracks $channel]} {
        dict for {net k} [dict get $tracks $channel] {
            dict set tracks $channel $net [snap [expr {$top - $channel_margin - $k * $track_pitch}]]
        }
    }
    return [expr {$top - 2 * $channel_margin - max(0, $count - 1) * $track_pitch}]
}

# EXTBLOCK
# Magic writes rppd without EXTBlock (111/0), without which the resistor is no device. One
# small GDS cell per resistor size carries the layer, read back with gds readonly so that it
# survives into the written GDS, and is placed over each resistor.
proc gds_record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

proc gds_text {type text} {
    if {[string length $text] % 2} {append text \0}
    return [gds_record $type $text]
}

proc write_extblocks {path} {
    set dates [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    # user unit 1e-3 um per database unit, 1e-9 m per database unit
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $dates] [gds_text 0x0206 extblock] [gds_record 0x0305 $units]
    foreach block [lsort -unique $::extblocks] {
        lassign $block cell box
        lassign $box x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 0x0502 $dates] [gds_text 0x0606 extblock_$cell]
        append data [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S 111]]
        append data [gds_record 0x0E02 [binary format S 0]] [gds_record 0x1003 [binary format I* $points]]
        append data [gds_record 0x1100 ""] [gds_record 0x0700 ""]
    }
    append data [gds_record 0x0400 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Writes the EXTBlock cells, places one over each drawn rppd and selects the top cell.
proc cover_resistors {} {
    write_extblocks extblock.gds
    gds readonly true
    gds read extblock.gds
    load $::top
    foreach item $::placed {
        lassign $item instance cell x y
        if {[string match rppd_* $cell]} {place extblock_$cell $x $y}
    }
    select top cell
}

# WIRE RESISTANCE
# Extraction is capacitance only, so the scripts sum the resistance of the wires a row rests on
# from their drawn geometry. Sheet and cut resistances are the targets of the SG13G2 process
# specification, sections 2.13 and 2.14 (Ohm per square, Ohm per cut).
set sheet_ohm {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018}
set cut_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2}

proc wire_ohm {layer length width} {
    return [expr {abs($length) / $width * [dict get $::sheet_ohm $layer]}]
}

proc cut_ohm {layer count} {
    return [expr {[dict get $::cut_ohm $layer] / $count}]
}
