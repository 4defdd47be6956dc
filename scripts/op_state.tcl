# Compares a DC operating point with the awake state on the main nets of a deck.

namespace eval op_state {
    variable tolerance 1e-3

    # MAIN NETS
    # A label and the node's names. VDD is among them because ngspice's transient fallback takes
    # a PWL supply at its time-0 value, 0 V. bgr_opamp's N1 is named as in the schematic and as in the
    # extraction of the drawn bandgap, whose inner nets are flattened (xamp.n1 becomes xamp_n1).
    variable nets [dict create \
        loop_core {
            VDD vdd VBG vbg VA va VB vb GATE gate IBN ibn
            {bgr_opamp OUT} out {bgr_opamp N1} xamp.n1
        } \
        loop_buf {
            VDD vdd VBG vbg VA xbandgap.va VB xbandgap.vb GATE xbandgap.gate IBN ibn
            {bgr_opamp N1} {xbandgap.xamp_n1 xbandgap.xamp.n1}
            VREF vref {refbuf OUT1} xbuffer.out1 VTH vth
        } \
        channel {
            VDD vdd VBG vbg VA xdut.xbandgap.va VB xdut.xbandgap.vb GATE xdut.xbandgap.gate IBN xdut.ibn
            {bgr_opamp N1} {xdut.xbandgap.xamp_n1 xdut.xbandgap.xamp.n1}
            VREF vref {refbuf OUT1} xdut.xbuffer.out1 VTH vth
        } \
        bandgap {
            VDD vdd VBG vbg VA xbandgap.va VB xbandgap.vb GATE xbandgap.gate IBN ibn
            {bgr_opamp N1} {xbandgap.xamp_n1 xbandgap.xamp.n1}
        }]
    dict set nets psrr [dict get $nets channel]
    dict set nets noise [dict get $nets channel]
}

proc op_state::nets {deck} {
    variable nets
    if {![dict exists $nets $deck]} {
        error "no main nets are listed for deck $deck"
    }
    return [dict get $nets $deck]
}

# The node of each main net, as label and node pairs. KNOWN holds every node of the circuit, as
# the keys of wrnodev's dict. A main net that the circuit lacks is an error.
proc op_state::resolve {deck known} {
    set resolved {}
    foreach {label names} [nets $deck] {
        set found {}
        foreach name $names {
            if {[dict exists $known $name]} {
                set found $name
                break
            }
        }
        if {$found eq {}} {
            error "the circuit has no node for $label (looked for [join $names {, }])"
        }
        lappend resolved $label $found
    }
    return $resolved
}

# Control lines to follow the deck's op. They print each main net, and end the run before any
# analysis when a net is off its reference, so the log ends on the state that was reached.
proc op_state::probe_lines {resolved reference} {
    variable tolerance
    set lines [list "* MAIN NETS AGAINST THE AWAKE STATE" "let op_state_off = 0"]
    set index 0
    foreach {label node} $resolved {
        set value [dict get $reference $node]
        lappend lines "let op_net_$index = v($node)" \
            "echo \"op_net $index = \$&op_net_$index\"" \
            "let op_state_off = op_state_off + (abs(op_net_$index - ($value)) gt $tolerance)"
        incr index
    }
    lappend lines "if op_state_off > 0" \
        "  echo \"op_state = off the awake state, no analysis\"" \
        "  quit" \
        "end"
    return $lines
}

# The deck's control section with the probe lines after its one plain op.
proc op_state::insert {control resolved reference} {
    set lines [split $control \n]
    set places [lsearch -all -regexp $lines {^\s*[oO][pP]\s*$}]
    if {[llength $places] != 1} {
        error "the control section has [llength $places] plain op lines, where one is needed"
    }
    set place [lindex $places 0]
    return [join [linsert $lines [expr {$place + 1}] {*}[probe_lines $resolved $reference]] \n]
}

# The main nets' values from a log, as a dict of label to value. A net that was not printed, or
# not printed as a number, is an error.
proc op_state::read_log {text resolved} {
    set values [dict create]
    set index 0
    foreach {label node} $resolved {
        if {![regexp -line "^op_net $index = (\\S+)\\s*$" $text -> value]} {
            error "the run printed no operating point of $label"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "the run printed $label as '$value'"
        }
        dict set values $label $value
        incr index
    }
    return $values
}

# The nets that are more than the tolerance off their reference, as label, value and reference.
proc op_state::deviations {resolved reference values} {
    variable tolerance
    set off {}
    foreach {label node} $resolved {
        set value [dict get $values $label]
        set expected [dict get $reference $node]
        if {[catch {expr {abs($value - $expected) <= $tolerance}} near] || !$near} {
            lappend off [list $label $value $expected]
        }
    }
    return $off
}

# The largest shift of any main net, in volts. The values must be numbers, as read_log returns them.
proc op_state::worst_shift {resolved reference values} {
    set worst 0.0
    foreach {label node} $resolved {
        set shift [expr {abs([dict get $values $label] - [dict get $reference $node])}]
        if {$shift > $worst} {
            set worst $shift
        }
    }
    return $worst
}

# One line that names the state reached, from the deviations and the operating point's VBG.
# WHERE names the reference, for example "at the ramp's end".
proc op_state::describe {off values where} {
    set parts {}
    foreach item $off {
        lassign $item label value expected
        if {[string is double -strict $value] && ![catch {format %.4g $value} shown]} {
            lappend parts [format "%s %s V against %.4g V %s" $label $shown $expected $where]
        } else {
            lappend parts [format "%s '%s' against %.4g V %s" $label $value $expected $where]
        }
    }
    set vbg [dict get $values VBG]
    if {![catch {expr {$vbg < 0.1}} low] && $low} {
        set state "operating point is the zero-current state"
    } else {
        set state "operating point is not the awake state"
    }
    return "$state: [join $parts {, }]"
}

# The reasons to refuse an operating point, from its log TEXT and from MESSAGE, the error of a run
# that failed after its op (empty if none): the transient fallback, a main net off its reference,
# and the failure itself. An empty list accepts it, and VALUES_NAME is then set to its values.
proc op_state::judge {text message resolved reference where values_name} {
    upvar 1 $values_name values
    set causes {}
    if {[regexp -nocase {transient op} $text]} {
        if {[regexp -nocase {timestep too small} $text]} {
            lappend causes "the operating point fell back to a transient, which stopped on timestep too small"
        } else {
            lappend causes "the operating point fell back to a transient"
        }
    }
    if {[catch {read_log $text $resolved} values]} {
        lappend causes $values
        set values {}
    } else {
        set off [deviations $resolved $reference $values]
        if {$off ne {}} {
            lappend causes [describe $off $values $where]
        }
    }
    if {$message ne {}} {
        lappend causes $message
    }
    return $causes
}
