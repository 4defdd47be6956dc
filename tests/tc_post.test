package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts tc_post.tcl]
set cases [file join $root tests cases]

# Runs the post script on a case copied to tc.raw in a scratch folder, and returns its exit
# status and output.
proc run_post {name} {
    global script cases env
    set folder [makeDirectory tc_run]
    file copy -force [file join $cases $name] [file join $folder tc.raw]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return {}
    }
    return $value
}

test tc-vbe {VBE of Q1 and of a Q2 unit at 25 C, and at 85 C 60 C further down their slopes} -body {
    lassign [run_post tc_sweep.raw] status output
    list $status [figure $output vbe_q1_room_v] [figure $output vbe_q2_room_v] \
        [figure $output vbe_q1_hot_v] [figure $output vbe_q2_hot_v]
} -result {0 0.6370 0.5820 0.5290 0.4620}

test tc-drift {the drift figures still come first, from the same sweep} -body {
    lassign [run_post tc_sweep.raw] status output
    list [figure $output vbg_25c_v] [expr {[figure $output tc_ppm] > 0}]
} -result {0.40000 1}

test tc-no-room {a sweep without 25 C fails with no figure} -body {
    lassign [run_post tc_no_room.raw] status output
    list $status [string match "*no point at 25 C*" $output] [figure $output vbe_q1_room_v]
} -result {1 1 {}}

test tc-no-vbe {a raw file without the VBE columns fails} -body {
    lassign [run_post tc_no_vbe.raw] status output
    list $status [figure $output vbe_q1_room_v] [string match "*v(vbe_q1)*" $output]
} -result {1 {} 1}

cleanupTests
