# Runs plain decks from benches/ behind signoff's header and netlist, for the command benches.

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc blocks::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# RUN FOLDER
# Command benches get no start-up file of their own. signoff writes one (one thread, the kit's
# OSDI models) in the spice folder of its output, which is copied here so that ngspice reads it.
proc blocks::prepare {} {
    variable dir [env SIGNOFF_DIR]
    variable header [env SIGNOFF_HEADER]
    variable netlist [env SIGNOFF_NETLIST]
    variable vdd [env SIGNOFF_VDD]
    variable temp [env SIGNOFF_TEMP]
    variable corner [env SIGNOFF_CORNER]
    set folder $dir
    while {![file exists [file join $folder spice .spiceinit]]} {
        set parent [file dirname $folder]
        if {$parent eq $folder} {
            error "no spice/.spiceinit from signoff above $dir"
        }
        set folder $parent
    }
    file copy -force [file join $folder spice .spiceinit] [file join $dir .spiceinit]
    set handle [open [file join $dir .spiceinit] r]
    set text [read $handle]
    close $handle
    if {![regexp {num_threads\s*=\s*1} $text]} {
        error "signoff's start-up file does not hold ngspice to one thread"
    }
}

# DECK LINES
# The lines of a plain deck in benches/, by its name without .sp.
proc blocks::deck_lines {deck} {
    variable root
    set path [file join $root benches $deck.sp]
    if {![file exists $path]} {
        error "deck $path missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# BLOCK RUNS
# Each block run is a plain deck beside the benches. Its title line is kept, and signoff's header
# and netlist, any further includes and the run's own parameters go between it and the body.
proc blocks::assemble {deck name {params {}} {includes {}}} {
    set lines [deck_lines $deck]
    write_deck $name [lindex $lines 0] [join [lrange $lines 1 end] \n] $includes $params
}

# DECK PARTS
# A plain deck from benches/ as its title line, its body less .end, and its control section. The
# include hook, if given, is called with each .include line of the body and returns the lines
# that take its place.
proc blocks::deck_parts {deck {include {}}} {
    set lines [deck_lines $deck]
    set body {}
    set control {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {set inside 1}
        if {$inside} {
            lappend control $line
        } elseif {$word eq ".include" && $include ne {}} {
            lappend body {*}[{*}$include $line]
        } elseif {$word ne ".end"} {
            lappend body $line
        }
        if {$word eq ".endc"} {set inside 0}
    }
    if {$control eq {}} {
        error "deck $deck has no control section"
    }
    return [list [lindex $lines 0] [join $body \n] [join $control \n]]
}

# Writes NAME.sp in the run folder: the title, signoff's header and netlist, the includes and
# parameters, then the body as it is.
proc blocks::write_deck {name title body {includes {}} {params {}}} {
    variable dir
    variable header
    variable netlist
    set handle [open [file join $dir $name.sp] w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    foreach include $includes {
        puts $handle ".include $include"
    }
    dict for {key value} $params {
        puts $handle ".param $key=$value"
    }
    puts -nonewline $handle $body
    close $handle
}

# Runs one deck and returns its output. A non-zero exit, or any line ngspice marks as an error, fails.
proc blocks::ngspice {name} {
    variable dir
    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice $name.sp failed ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [string match "*simulation(s) aborted*" $line]
                || [string match "*Transient solution failed*" $line] || [string match "*doAnalyses:*" $line]} {
            error "ngspice $name.sp: $line (see $log)"
        }
    }
    return $text
}

# strobe_ref as the product defines it, without its include of the schematic bandgap, because the
# netlist from signoff already holds the bandgap's extraction, and without its nodesets. ngspice
# takes a nodeset as the initial condition of a transient with uic, and the benches' ramps start
# from 0 V, while their op gets a nodeset on every node from the ramp. Written to the run folder.
proc blocks::strobe_ref_file {} {
    variable root
    variable dir
    set handle [open [file join $root spice strobe_ref.spice] r]
    set text [read $handle]
    close $handle
    set path [file join $dir strobe_ref.spice]
    set handle [open $path w]
    puts $handle "* strobe_ref without its bandgap include and its nodesets"
    puts $handle [without_nodesets [join [lrange [split $text \n] 1 end] \n] 1]
    close $handle
    return $path
}

# TEXT less its .nodeset lines with their continuations, and with includes also less its
# .include lines.
proc blocks::without_nodesets {text {includes 0}} {
    set kept {}
    set dropping 0
    foreach line [split $text \n] {
        set trimmed [string tolower [string trim $line]]
        if {$dropping && [string match "+*" $trimmed]} continue
        set dropping [string match ".nodeset*" $trimmed]
        if {$dropping || ($includes && [string match ".include*" $trimmed])} continue
        lappend kept $line
    }
    return [join $kept \n]
}

# Node voltages that wrnodev wrote, as .ic lines, in a dict of node name to value.
proc blocks::ramp_end {path} {
    if {![file exists $path]} {
        error "the ramp wrote no node voltages ($path)"
    }
    set handle [open $path r]
    set nodes [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.ic\s+v\((\S+)\)\s*=\s*(\S+)} $line -> node value]} {
            if {![string is double -strict $value]} {
                error "$path: '$line' holds no number"
            }
            dict set nodes $node $value
        }
    }
    close $handle
    if {![dict exists $nodes vbg]} {
        error "$path holds no voltage of vbg"
    }
    return $nodes
}
