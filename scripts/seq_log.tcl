# Reads the log of one sequencer testbench.

namespace eval seq_log {}

# Returns the figures that TOP printed as a dict, and the lines that are no figure. A simulator
# error, a figure that is not a count, a figure printed twice or missing, or a log that stops
# before the testbench's last line is an error.
proc seq_log::read {top text names} {
    set figures [dict create]
    set other {}
    set finished 0
    foreach line [split $text \n] {
        if {[regexp {^(ERROR|FATAL)\y} $line]} {
            error "$top: $line"
        }
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$top printed $name twice"
            }
            dict set figures $name $value
        } elseif {[regexp {^\s*(\w+)\s*=} $line -> name]} {
            error "$top printed $name as no count: '$line'"
        } elseif {$line eq "$top finished"} {
            set finished 1
        } elseif {$line ne ""} {
            lappend other $line
        }
    }
    if {!$finished} {
        error "$top did not reach its end"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$top printed no $name"
        }
    }
    return [list $figures $other]
}
