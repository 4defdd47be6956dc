# Runs every tcltest file here and prints one 'N passed, N failed' line.
# Failures named in known_misses stay listed and do not fail the run.

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here known_misses]]} {
    set handle [open [file join $here known_misses] r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no tcltest summary from [file tail $file]"
        lappend failed [file tail $file]
        continue
    }
    if {$skip > 0} {
        lappend failed "[file tail $file]:skipped"
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        lappend failed $name
    }
    if {$fail > 0 && [llength [regexp -all -inline {==== \S+ FAILED} $output]] != $fail} {
        lappend failed "[file tail $file]:unnamed"
    }
}

set unexpected {}
foreach name $failed {
    if {$name in $misses} {
        puts "known miss: $name"
    } else {
        lappend unexpected $name
    }
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $unexpected] > 0}]
