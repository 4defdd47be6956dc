# Usage: mismatch_record.tcl RUNS RECORD COMMAND COMMIT
# Collects the tc bench's mismatch samples at typical into the mismatch record.

lassign $argv runs record command commit
if {$commit eq ""} {
    error "usage: mismatch_record.tcl RUNS RECORD COMMAND COMMIT"
}
set limit 100.0

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        return {}
    }
    return $value
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# SAMPLES
set folders [glob -nocomplain -type d [file join $runs *_sample_*]]
if {[llength $folders] == 0} {
    error "no mismatch samples under $runs"
}
set drifts {}
set levels {}
set failures {}
foreach folder [lsort -dictionary $folders] {
    regexp {_sample_(\d+)$} $folder -> sample
    set log [file join $folder post.log]
    set text ""
    if {[file exists $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    set drift [figure $text tc_ppm]
    set level [figure $text vbg_25c_v]
    if {$drift eq {} || $level eq {}} {
        lappend failures "sample $sample gave no figure (see $folder)"
        continue
    }
    lappend drifts [list $sample $drift]
    lappend levels $level
    if {$drift > $limit} {
        lappend failures [format "sample %d: %.1f ppm/C, above the stretch limit of %.0f ppm/C" $sample $drift $limit]
    }
}
if {[llength $drifts] < 2} {
    error "fewer than two samples gave figures"
}

lassign [statistics [lmap pair $drifts {lindex $pair 1}]] mean sigma least most
set worst [lindex [lsort -real -index 1 -decreasing $drifts] 0]
lassign [statistics $levels] level_mean level_sigma level_least level_most

# RECORD
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set handle [open $record w]
puts $handle "# Drift under mismatch

`$command` ran the tc bench at typical (tt, 1.2 V, every temperature from -40 to 85 C) on the
extracted bandgap over [llength $folders] fixed-seed mismatch samples, on commit $commit, on $date.
Each sample is one draw of every device's mismatch, the npn units' 10% area draws included.
The drift is the box-method figure of the 0.8 V output, and VBG is read at 25 C without trim.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Drift of the 0.8 V output (ppm/C) | [format %.1f $mean] | [format %.1f $sigma] | [format %.1f $least] | [format %.1f $most] |
| VBG at 25 C (V) | [format %.4f $level_mean] | [format %.4f $level_sigma] | [format %.4f $level_least] | [format %.4f $level_most] |

The worst sample is number [lindex $worst 0], at [format %.1f [lindex $worst 1]] ppm/C."
puts $handle ""
if {[llength $failures] == 0} {
    puts $handle "Every sample gave both figures and held the stretch limit of [format %.0f $limit] ppm/C."
} else {
    puts $handle "Failures:"
    puts $handle ""
    foreach failure $failures {
        puts $handle "- $failure"
    }
}
close $handle
puts "wrote $record"
