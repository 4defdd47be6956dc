# Usage: raw_columns.tcl RAWFILE OUTFILE VECTOR ?VECTOR ...?
# Writes the named vectors of an ASCII raw file as whitespace-separated columns for gnuplot.

source [file join [file dirname [info script]] rawfile.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: raw_columns.tcl RAWFILE OUTFILE VECTOR ?VECTOR ...?"
    exit 1
}
lassign $argv path output
set raw [rawfile::read $path]

set columns {}
foreach name [lrange $argv 2 end] {
    lappend columns [rawfile::column $raw $name]
}

set handle [open $output w]
puts $handle "# [join [lrange $argv 2 end] { }]"
set points [llength [lindex $columns 0]]
for {set k 0} {$k < $points} {incr k} {
    set row {}
    foreach column $columns {
        lappend row [lindex $column $k]
    }
    puts $handle [join $row " "]
}
close $handle
