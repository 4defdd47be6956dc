# Reader for ngspice ASCII raw files (one plot a file).

namespace eval rawfile {
    namespace export read column
}

# Returns a dict with keys plotname, names (list) and columns (dict of name -> list of values).
# Any file that is cut short, garbled or binary is an error, never a partial result.
proc rawfile::read {path} {
    if {![file exists $path]} {
        error "raw file missing: $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split $text \n]
    set header [dict create]
    set index 0
    set count [llength $lines]

    # HEADER
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[string match "Variables:*" $line]} break
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set header [string trim $key] [string trim $value]
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "raw header has no '$key': $path"
        }
    }
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || ![string is integer -strict $points] || $variables < 1} {
        error "raw header counts unreadable: $path"
    }
    if {[dict get $header Flags] ne "real"} {
        error "raw file is not real-valued ([dict get $header Flags]): $path"
    }

    # VARIABLE NAMES
    set names {}
    for {set k 0} {$k < $variables} {incr k} {
        set line [string trim [lindex $lines $index]]
        incr index
        if {[llength $line] < 3 || [lindex $line 0] != $k} {
            error "raw variable list garbled at variable $k: $path"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    set section [string trim [lindex $lines $index]]
    if {$section eq "Binary:"} {
        error "binary raw file not supported: $path"
    }
    if {$section ne "Values:"} {
        error "raw file has no Values section: $path"
    }
    incr index

    # VALUES
    set tokens {}
    for {} {$index < $count} {incr index} {
        foreach token [lindex $lines $index] {
            lappend tokens $token
        }
    }
    set expected [expr {$points * ($variables + 1)}]
    if {[llength $tokens] != $expected} {
        error "raw file truncated or padded: [llength $tokens] values where $expected were expected: $path"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set label [lindex $tokens $position]
        if {$label != $point} {
            error "raw point $point labelled '$label': $path"
        }
        incr position
        foreach name $names {
            set value [lindex $tokens $position]
            if {![string is double -strict $value]} {
                error "raw value '$value' of $name at point $point is not a number: $path"
            }
            if {[catch {expr {abs(double($value))}} size] || $size > 1.7976931348623157e308} {
                error "raw value '$value' of $name at point $point is not finite: $path"
            }
            dict lappend columns $name $value
            incr position
        }
    }
    return [dict create plotname [dict get $header Plotname] names $names columns $columns]
}

proc rawfile::column {raw name} {
    set name [string tolower $name]
    set columns [dict get $raw columns]
    if {![dict exists $columns $name]} {
        error "raw file has no vector '$name' (it has [dict get $raw names])"
    }
    return [dict get $columns $name]
}
