package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts op_state.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# The ramp's end of the test case, as small_signal.tcl reads it
proc ramp_nodes {} {
    set nodes [dict create]
    foreach line [split [case_text op_ramp.ic] \n] {
        if {[regexp {^\.ic\s+v\((\S+)\)\s*=\s*(\S+)} $line -> node value]} {
            dict set nodes $node $value
        }
    }
    return $nodes
}

set resolved [op_state::resolve loop_core [ramp_nodes]]

# NETS
test op-resolve {loop_core's eight main nets are found by their schematic names} -body {
    dict values $resolved
} -result {vdd vbg va vb gate ibn out xamp.n1}

test op-resolve-extracted {bgr_opamp's N1 is found under its name in the extraction} -body {
    set nodes [dict create vdd 1.2 vbg 0.4 vref 0.8 vth 0.4 xdut.ibn 0.4 xdut.xbandgap.va 0.6 \
        xdut.xbandgap.vb 0.6 xdut.xbandgap.gate 0.6 xdut.xbandgap.xamp_n1 0.8 xdut.xbuffer.out1 0.5]
    dict get [op_state::resolve psrr $nodes] {bgr_opamp N1}
} -result xdut.xbandgap.xamp_n1

test op-resolve-missing {a main net that the circuit lacks is an error, not a skip} -body {
    op_state::resolve loop_core [dict remove [ramp_nodes] xamp.n1]
} -returnCodes error -match glob -result {*no node for bgr_opamp N1*}

test op-resolve-deck {a deck without a list of main nets is an error} -body {
    op_state::resolve wake [ramp_nodes]
} -returnCodes error -match glob -result {*no main nets*}

# PROBE LINES
test op-insert {the probe lines follow the plain op and end the run when a net is off} -body {
    set control [op_state::insert ".control\nop\nlet x = 1\nac dec 10 1 1g\n.endc" $resolved [ramp_nodes]]
    set lines [split $control \n]
    list [lindex $lines 1] [lindex $lines 4] [lindex $lines 5] \
        [expr {[lsearch $lines quit] < [lsearch $lines {ac dec 10 1 1g}]}]
} -result {op {let op_net_0 = v(vdd)} {echo "op_net 0 = $&op_net_0"} 1}

test op-insert-none {a control section without a plain op is an error} -body {
    op_state::insert ".control\nac dec 10 1 1g\n.endc" $resolved [ramp_nodes]
} -returnCodes error -match glob -result {*0 plain op lines*}

test op-insert-two {two plain op lines are an error} -body {
    op_state::insert ".control\nop\nop\n.endc" $resolved [ramp_nodes]
} -returnCodes error -match glob -result {*2 plain op lines*}

# STATES
test op-awake {an operating point within 1 mV of the ramp's end on every net has no deviation} -body {
    set values [op_state::read_log [case_text op_awake.log] $resolved]
    list [op_state::deviations $resolved [ramp_nodes] $values] \
        [format %.1f [expr {[op_state::worst_shift $resolved [ramp_nodes] $values] * 1e6}]]
} -result {{} 500.0}

test op-zero-current {the zero-current state is named with GATE at VDD against the ramp's end} -body {
    set values [op_state::read_log [case_text op_zero_current.log] $resolved]
    set off [op_state::deviations $resolved [ramp_nodes] $values]
    op_state::describe $off $values "at the ramp's end"
} -match glob -result {operating point is the zero-current state: VBG 2.1e-07 V against 0.3984 V at the ramp's end, *GATE 1.32 V against 0.71 V at the ramp's end,*}

test op-unpowered {the transient fallback's state, with the PWL supply at 0 V, names VDD first} -body {
    set values [op_state::read_log [case_text op_unpowered.log] $resolved]
    set off [op_state::deviations $resolved [ramp_nodes] $values]
    op_state::describe $off $values "at the ramp's end"
} -match glob -result {operating point is the zero-current state: VDD 0 V against 1.32 V at the ramp's end, VBG -7.843e-08 V against 0.3984 V at the ramp's end, *}

test op-other-state {an awake VBG with GATE elsewhere is named as not the awake state} -body {
    set values [dict create VDD 1.32 VBG 0.398 VA 0.567 VB 0.5668 GATE 0.75 IBN 0.41 {bgr_opamp OUT} 0.75 {bgr_opamp N1} 0.9]
    set off [op_state::deviations $resolved [ramp_nodes] $values]
    op_state::describe $off $values "at the ramp's end"
} -result {operating point is not the awake state: GATE 0.75 V against 0.71 V at the ramp's end, bgr_opamp OUT 0.75 V against 0.71 V at the ramp's end}

test op-nan {a net printed as nan is an error, not a value that passes the tolerance} -body {
    op_state::read_log [case_text op_nan.log] $resolved
} -returnCodes error -match glob -result {*printed VB as 'nan'*}

test op-nan-deviation {a NaN value given directly counts as a deviation} -body {
    set values [dict create VDD 1.32 VBG NaN VA 0.567 VB 0.5668 GATE 0.71 IBN 0.41 {bgr_opamp OUT} 0.71 {bgr_opamp N1} 0.9]
    set off [op_state::deviations $resolved [ramp_nodes] $values]
    list [lindex $off 0 0] [op_state::describe $off $values "at the ramp's end"]
} -result {VBG {operating point is not the awake state: VBG 'NaN' against 0.3984 V at the ramp's end}}

test op-short {a log that stops before every net was printed is an error} -body {
    op_state::read_log [case_text op_short.log] $resolved
} -returnCodes error -match glob -result {*no operating point of VB*}

# JUDGEMENT
test op-judge-awake {a converged awake operating point is accepted, with its values} -body {
    set causes [op_state::judge [case_text op_awake.log] {} $resolved [ramp_nodes] "at the ramp's end" values]
    list $causes [dict get $values GATE]
} -result {{} 0.71}

test op-judge-fallback {the transient fallback is refused even where it lands, and the state is named} -body {
    set causes [op_state::judge [case_text op_unpowered.log] {} $resolved [ramp_nodes] "at the ramp's end" values]
    list [llength $causes] [lindex $causes 0] [string match "operating point is the zero-current state: VDD 0 V*" [lindex $causes 1]]
} -result {2 {the operating point fell back to a transient} 1}

test op-judge-timestep {a fallback that stopped on timestep too small says so, and the missing values and the failure follow} -body {
    op_state::judge [case_text op_timestep.log] "ngspice failed" $resolved [ramp_nodes] "at the ramp's end" values
} -result {{the operating point fell back to a transient, which stopped on timestep too small} {the run printed no operating point of VDD} {ngspice failed}}

test op-judge-failed-after {a failure after an awake op is still refused} -body {
    op_state::judge [case_text op_awake.log] "ngspice: Error: measure ugf failed" $resolved [ramp_nodes] "at the ramp's end" values
} -result {{ngspice: Error: measure ugf failed}}

cleanupTests
