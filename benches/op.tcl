# Plain DC operating point of the bandgap alone and of the channel, as an integrator runs it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]
source [file join $root scripts op_state.tcl]

# The decks include spice/bandgap.spice, spice/dac_r2r.spice and spice/strobe_ref.spice as they
# are shipped, on the leaf schematics from signoff, because that is the netlist an integrator
# simulates. The drawn bandgap's extraction, which the other benches use, carries no nodesets.
set decks {op_bandgap bandgap op_channel channel}

# The awake state that the op must reach: every node at the end of a 100 us ramp of every supply
# with uic, EN high and no PRE. ngspice takes a nodeset as the initial condition of a transient
# with uic, so the ramp reads copies of the levels without their nodesets and starts from 0 V. It
# is run again with a tenth of the step if the npn models' self-heating stops it.
proc awake_state {deck title body} {
    set folder [file join $blocks::dir ramp_spice]
    file mkdir $folder
    foreach file {bandgap.spice dac_r2r.spice strobe_ref.spice} {
        set handle [open [file join $::root spice $file] r]
        set text [blocks::without_nodesets [read $handle]]
        close $handle
        set text [string map [list ".include spice/" ".include $folder/"] $text]
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    set body [string map [list ".include spice/" ".include $folder/"] $body]

    set count [regsub -all -line {^(V\S+\s+\S+\s+\S+)\s+\{vdd\}\s*$} $body \
        {\1 DC {vdd} PWL(0 0 100u {vdd})} body]
    if {$count == 0 || ![regexp -line {^Vdd\s.*PWL} $body]} {
        error "$deck: no supply source of the form 'Vname node 0 {vdd}' to ramp"
    }
    set step 100e-9
    foreach attempt {1 2} {
        set text [format %.3gn [expr {$step * 1e9}]]
        blocks::write_deck ${deck}_ramp $title [join [list $body .control "tran $text 120u 0 $text uic" \
            "wrnodev ${deck}_ramp.ic" .endc .end ""] \n]
        if {![catch {blocks::ngspice ${deck}_ramp} message]} break
        if {$attempt == 2} {
            error $message
        }
        puts stderr "$deck: ramp in steps of $text: $message"
        set step [expr {$step / 10}]
    }
    set nodes [blocks::ramp_end [file join $blocks::dir ${deck}_ramp.ic]]
    if {abs([dict get $nodes vbg] - 0.4) > 0.04} {
        error "$deck: the ramp did not end in the awake state"
    }
    return $nodes
}

if {[catch {
    blocks::prepare
    file mkdir [file join $blocks::dir spice]
    foreach file {bandgap.spice dac_r2r.spice strobe_ref.spice} {
        file copy -force [file join $root spice $file] [file join $blocks::dir spice $file]
    }

    set figures {}
    foreach {deck nets} $decks {
        lassign [blocks::deck_parts $deck] title body control
        set nodes [awake_state $deck $title $body]
        set resolved [op_state::resolve $nets $nodes]

        # PLAIN OP
        # No nodesets from the bench. The log is read even when ngspice failed after the op.
        blocks::write_deck $deck $title "$body\n[op_state::insert $control $resolved $nodes]\n.end\n"
        if {[catch {blocks::ngspice $deck} message]} {
            set handle [open [file join $blocks::dir $deck.log] r]
            set text [read $handle]
            close $handle
        } else {
            set text $message
            set message {}
        }
        set causes [op_state::judge $text $message $resolved $nodes "in the awake state" values]
        foreach name {vbg_v idd_ua} {
            if {$causes eq {} && (![regexp -line "^$name = (\\S+)$" $text -> value]
                    || ![string is double -strict $value])} {
                lappend causes "the deck printed no $name"
            }
        }

        if {$causes ne {}} {
            puts stderr "$nets: [join $causes {; }]"
            lappend figures ${nets}_awake 0
            continue
        }
        lappend figures ${nets}_awake 1
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                lappend figures ${nets}_$name $value
            }
        }
        lappend figures ${nets}_shift_uv [format %.3f [expr {[op_state::worst_shift $resolved $nodes $values] * 1e6}]]
    }
} message]} {
    puts stderr "op: $message"
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
