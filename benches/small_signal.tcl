# Usage: small_signal.tcl DECK RAMP_STEP [NAME=DEFAULT ...]
# Runs a small-signal deck (loop gain, supply rejection, noise) at a converged DC operating point.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]
source [file join $root scripts op_state.tcl]

lassign $argv deck step
set seconds [string map {n e-9 u e-6} $step]
if {$deck eq "" || ![string is double -strict $seconds]} {
    puts stderr "usage: small_signal.tcl DECK RAMP_STEP \[NAME=DEFAULT ...\]"
    exit 2
}
set defaults [dict create]
foreach pair [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
        puts stderr "small_signal.tcl: '$pair' is not NAME=DEFAULT"
        exit 2
    }
    dict set defaults $name $value
}

# DECK TEXT
# The netlist from signoff already holds every cell, the bandgap's extraction included, so the
# deck's own includes of spice/ give way to strobe_ref without its bandgap include.
proc spice_include {line} {
    if {![string match *spice/* $line]} {
        return [list $line]
    }
    if {[string match *strobe_ref.spice* $line]} {
        return [list ".include [blocks::strobe_ref_file]"]
    }
    return {}
}

proc write_run {name title body control {includes {}}} {
    blocks::write_deck $name $title "$body\n$control\n.end\n" $includes $::params
}

# PARAMETER DEFAULTS
# A parameter that no row sets is missing from signoff's header, so the deck gets its default.
proc header_params {} {
    set handle [open $blocks::header r]
    set names {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $handle
    return $names
}


if {[catch {
    blocks::prepare
    set given [header_params]
    set params [dict filter $defaults script {name value} {expr {[string tolower $name] ni $given}}]
    lassign [blocks::deck_parts $deck spice_include] title body control

    # RAMP
    # The npn models' self-heating can stop a ramp with "Timestep too small" as the core turns on.
    # The ramp only has to find the awake state, so it is then run again with a tenth of the step.
    foreach attempt {1 2} {
        set text [format %.3gn [expr {$seconds * 1e9}]]
        write_run ${deck}_ramp $title $body [join [list .control "tran $text 120u 0 $text uic" \
            "wrnodev ${deck}_ramp.ic" .endc] \n]
        if {![catch {blocks::ngspice ${deck}_ramp} message]} break
        if {$attempt == 2} {
            error $message
        }
        puts stderr "ramp in steps of $text: $message"
        set seconds [expr {$seconds / 10}]
    }
    puts [format "ramp_step_ns = %.3g" [expr {$seconds * 1e9}]]
    set nodes [blocks::ramp_end [file join $blocks::dir ${deck}_ramp.ic]]
    set vbg [dict get $nodes vbg]
    if {abs($vbg - 0.4) > 0.04} {
        error "the ramp ended at VBG = $vbg V, not in the awake state"
    }

    # OPERATING POINT AND ANALYSIS
    # The deck runs with the ramp's final node voltages as nodesets, all of them first. At ff and
    # 85 C the npn models' self-heating can carry Newton's first junction guess away, and a start
    # without nodesets on their thermal nodes then converges, so that start is tried second. A start
    # counts only if no transient fallback was taken and every main net is within 1 mV of the
    # ramp's end. The main nets are checked right after op, and the run stops there when one is off,
    # so that no analysis runs at the wrong state.
    set resolved [op_state::resolve $deck $nodes]
    set control [op_state::insert $control $resolved $nodes]
    set starts [list all $nodes \
        without_thermal [dict filter $nodes script {node value} {expr {![string match *.t $node]}}]]
    set result {}
    foreach {start chosen} $starts {
        set path [file join $blocks::dir ${deck}_nodesets.inc]
        set handle [open $path w]
        dict for {node value} $chosen {
            puts $handle ".nodeset v($node)=$value"
        }
        close $handle
        write_run $deck $title $body $control [list $path]

        # A run that failed after op still has its log, and the state it reached comes first.
        if {[catch {blocks::ngspice $deck} message]} {
            set handle [open [file join $blocks::dir $deck.log] r]
            set text [read $handle]
            close $handle
        } else {
            set text $message
            set message {}
        }
        set causes [op_state::judge $text $message $resolved $nodes "at the ramp's end" values]
        if {$causes eq {} && (![regexp -line {^vbg_op_v = (\S+)$} $text -> solved]
                || ![string is double -strict $solved])} {
            lappend causes "the deck printed no operating point"
        }
        if {$causes ne {}} {
            puts stderr "start '$start': [join $causes {; }]"
            continue
        }
        set result $text
        puts "dc_start = [expr {$start eq "all" ? 1 : 2}]"
        puts [format "op_shift_uv = %.3f" [expr {abs($solved - $vbg) * 1e6}]]
        puts [format "op_net_shift_uv = %.3f" [expr {[op_state::worst_shift $resolved $nodes $values] * 1e6}]]
        break
    }
    if {$result eq {}} {
        error "no start reached a DC operating point without the transient fallback"
    }
} message]} {
    puts stderr "small_signal $deck: $message"
    exit 1
}

foreach line [split $result \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
    }
}
