# Block runs that give the real-number model its parameters, and runs of the model in Icarus.
# Used by the model and model_dac benches, with the corner that signoff sets in the environment.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] decks.tcl]

namespace eval blocks {
    variable edge 200e-9   ;# EN edge in every wake deck
    variable pre 500e-9    ;# PRE width, as in the wake bench
    variable tolerance 0.004
}

# Runs a block deck as NAME and returns its output. A raw file that the deck writes under its
# own name is renamed to NAME.raw, so that two runs of one deck keep their waveforms apart.
proc blocks::run {deck name {params {}} {includes {}}} {
    variable dir
    assemble $deck $name $params $includes
    set written [file join $dir [string map {model_ ""} $deck].raw]
    file delete $written
    set text [ngspice $name]
    if {[file exists $written] && $name ne [file rootname [file tail $written]]} {
        file rename -force $written [file join $dir $name.raw]
    }
    return $text
}


# Lines "tag value ..." printed by a deck, each of width values. Exactly count lines must appear.
proc blocks::tagged {text tag count width} {
    set rows {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $tag} continue
        set row [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $row] != $width} {
            error "deck line '$line' does not hold $width values"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "deck line '$line' holds '$value', not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        error "expected $count '$tag' lines from the deck, found [llength $rows]"
    }
    return $rows
}


# EN edge and PRE width of the wake decks
proc blocks::timing {} {
    variable edge
    variable pre
    return [dict create edge [format %.15g $edge] pre [format %.15g $pre]]
}

# CORE
# The bandgap wakes from its sleep operating point with the buffer's input as its load (the stand-in
# of the bandgap's own settling bench), then VBG is taken at three temperatures and two supplies.
proc blocks::core {} {
    variable tolerance
    variable edge
    variable pre
    variable dir
    set text [run model_core core [timing]]
    set raw [rawfile::read [file join $dir core.raw]]
    set times [rawfile::column $raw time]
    set vbg [rawfile::column $raw v(vbg)]
    set final [measure::window_mean $times $vbg [expr {[lindex $times end] - 0.5e-6}] [lindex $times end]]
    set startup [model_fit::startup $times $vbg $edge $final]
    # The time constant is the one with which the model's slew and exponential reach the 0.4% band
    # when the block does. The fall of PRE disturbs VBG by about 0.5% at 0.5 us, an event of its
    # own that the model leaves out, so the block's settling is read before it. Where the core is
    # released after PRE falls, or is still recovering then, its settling is read over the whole
    # run, the small step at PRE's fall included.
    set release [expr {$edge + [dict get $startup release]}]
    lassign [model_fit::window $times $vbg 0 [expr {$edge + $pre}]] early_times early_vbg
    if {$release >= $edge + $pre} {
        set settled [measure::settle_time $times $vbg $release $final $tolerance]
    } elseif {[catch {measure::settle_time $early_times $early_vbg $release $final $tolerance} settled]} {
        if {![string match "*never settled*" $settled]} {
            error $settled
        }
        set settled [measure::settle_time $times $vbg $release $final $tolerance]
    }
    set tau [model_fit::equivalent_tau [expr {[dict get $startup kick] - $final}] \
        [dict get $startup fall_rate] [expr {$tolerance * $final}] $settled]
    set points [tagged $text vbg_at 6 3]
    foreach row $points {
        lassign $row celsius supply value
        if {$value < 0.3 || $value > 0.5} {
            error "VBG point at $celsius C, $supply V reads $value V, not the awake state"
        }
    }
    return [dict create final $final startup $startup tau $tau points $points]
}

# VBG = sum (c_k + d_k (VDD - 1.2)) (T - 25)^k through the six points
proc blocks::vbg_polynomial {points} {
    foreach row $points {
        lassign $row celsius supply value
        dict set table $celsius $supply $value
    }
    set temps [lsort -real [dict keys $table]]
    set supplies [lsort -real [dict keys [dict get $table [lindex $temps 0]]]]
    if {[llength $temps] != 3 || [llength $supplies] != 2} {
        error "VBG points must be three temperatures at two supplies"
    }
    lassign $supplies low high
    set middle {}
    set slope {}
    foreach celsius $temps {
        set v_low [dict get $table $celsius $low]
        set v_high [dict get $table $celsius $high]
        lappend middle [expr {0.5 * ($v_low + $v_high)}]
        lappend slope [expr {($v_high - $v_low) / ($high - $low)}]
    }
    set params [dict create vbg_t0_c 25 vbg_vdd0_v [expr {0.5 * ($low + $high)}]]
    foreach name {c d} values [list $middle $slope] {
        set k 0
        foreach coefficient [model_fit::quadratic $temps $values 25] {
            dict set params vbg_$name$k $coefficient
            incr k
        }
    }
    return $params
}

# MINIMUM SUPPLY
# The supply at which VBG first comes within 5% of its final value on a slow ramp. Below it the
# model holds VBG at 0 V.
proc blocks::supply_min {} {
    variable dir
    run model_supply supply
    set raw [rawfile::read [file join $dir supply.raw]]
    set times [rawfile::column $raw time]
    set supply [rawfile::column $raw v(vdd)]
    set vbg [rawfile::column $raw v(vbg)]
    set stop [lindex $times end]
    set final [measure::window_mean $times $vbg [expr {$stop - 5e-6}] $stop]
    if {$final < 0.3 || $final > 0.5} {
        error "VBG at the end of the supply ramp reads $final V, not the awake state"
    }
    set crossing [measure::rising_edge $times $vbg [expr {0.95 * $final}]]
    return [measure::sample_at $times $supply $crossing]
}

# BUFFER
# The awake bandgap biases refbuf through IBN. refbuf's input first sits at the level the start-up
# drives VBG to, as in a wake-up, then steps to VBG through a copy of R4 (the bandgap's output
# resistance). The ladder at mid code and the comparator load the output.
proc blocks::buffer {select kick} {
    variable tolerance
    variable dir
    set step 1.5e-6
    set name buffer_r$select
    set params [dict merge [timing] [dict create select $select kick [format %.17g $kick] tstep $step]]
    run model_buffer $name $params
    set raw [rawfile::read [file join $dir $name.raw]]
    set times [rawfile::column $raw time]
    set vin [rawfile::column $raw v(vin)]
    set vref [rawfile::column $raw v(vref)]
    set stop [lindex $times end]
    set final [measure::window_mean $times $vref [expr {$stop - 0.5e-6}] $stop]
    set input [measure::window_mean $times $vin [expr {$stop - 0.5e-6}] $stop]
    set overload [measure::window_mean $times $vref [expr {$step - 0.2e-6}] $step]
    set fall [model_fit::slew $times $vref $overload $final $step]
    set recovery [expr {[dict get $fall departure] - $step}]
    set settled [measure::settle_time $times $vref $step $final $tolerance]
    set tau [model_fit::equivalent_tau [expr {$overload - $final}] [dict get $fall rate] \
        [expr {$tolerance * $final}] [expr {$settled - $recovery}]]
    return [dict create gain [expr {$final / $input}] overload $overload \
        recovery $recovery slew [dict get $fall rate] tau $tau]
}

# DAC
# Bit weights from operating points with VREF from an ideal source behind 50 Ohm (refbuf's
# closed-loop output resistance is below that), in both ranges, then the ladder's own settling
# from a VREF step at mid code.
proc blocks::dac {} {
    set text [run model_dac_weights dac]
    set weights {}
    foreach row [tagged $text dac_zero 2 3] {
        lassign $row select out ref
        dict set zero [expr {int($select)}] [expr {$out / $ref}]
    }
    foreach row [tagged $text dac_bit 16 4] {
        lassign $row select bit out ref
        set select [expr {int($select)}]
        set bit [expr {int($bit)}]
        dict set weights dac_w${bit}_r$select [expr {$out / $ref - [dict get $zero $select]}]
    }
    return $weights
}

proc blocks::ladder_tau {} {
    variable tolerance
    variable dir
    run model_ladder ladder
    set raw [rawfile::read [file join $dir ladder.raw]]
    set times [rawfile::column $raw time]
    set vth [rawfile::column $raw v(vth)]
    set final [measure::window_mean $times $vth 250e-9 300e-9]
    set settled [measure::settle_time $times $vth 10e-9 $final $tolerance]
    return [expr {$settled / log(1.0 / $tolerance)}]
}

# PARAMETER FILE
proc blocks::write_params {path target values} {
    variable corner
    set handle [open $path w]
    puts $handle "# Generated by $target from block runs at the $corner corner. Do not edit."
    foreach name [lsort [dict keys $values]] {
        puts $handle [format "%-28s %.6g" $name [dict get $values $name]]
    }
    close $handle
}

proc blocks::model_params {target} {
    variable dir
    variable vdd
    set core [core]
    set startup [dict get $core startup]
    set params [vbg_polynomial [dict get $core points]]
    dict set params start_ns [expr {[dict get $startup start] * 1e9}]
    dict set params release_ns [expr {[dict get $startup release] * 1e9}]
    dict set params kick_drop_v [expr {$vdd - [dict get $startup kick]}]
    dict set params core_rise_v_per_us [expr {[dict get $startup rise_rate] * 1e-6}]
    dict set params core_slew_v_per_us [expr {[dict get $startup fall_rate] * 1e-6}]
    dict set params core_tau_ns [expr {[dict get $core tau] * 1e9}]
    dict set params vdd_min_v [supply_min]
    foreach select {0 1} {
        set buffer [buffer $select [dict get $startup kick]]
        dict set params buf_gain_r$select [dict get $buffer gain]
        # The buffer's upper limit counts only where it held VREF below gain times the start-up's
        # level. With a level below the final value it never does, and the limit is VDD.
        set overload [dict get $buffer overload]
        set limited [expr {$overload < [dict get $buffer gain] * [dict get $startup kick] - 0.02}]
        dict set params buf_overload_drop_r${select}_v [expr {$limited ? $vdd - $overload : 0.0}]
        dict set params buf_recovery_r${select}_ns [expr {[dict get $buffer recovery] * 1e9}]
        dict set params buf_slew_r${select}_v_per_us [expr {[dict get $buffer slew] * 1e-6}]
        dict set params buf_tau_r${select}_ns [expr {[dict get $buffer tau] * 1e9}]
    }
    set params [dict merge $params [dac]]
    dict set params dac_tau_ns [expr {[ladder_tau] * 1e9}]
    set path [file join $dir model.params]
    write_params $path $target $params
    return $path
}

# MODEL IN ICARUS
proc blocks::compile {name top params} {
    variable root
    variable dir
    set image [file join $dir $name.vvp]
    exec iverilog -g2012 -o $image -DMODEL_PARAMS="$params" \
        [file join $root benches $top.sv] [file join $root model strobe_ref.sv] 2>@1
    return $image
}

proc blocks::vvp {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "model run failed: $output"
    }
    return $output
}

# Columns "time en vbg vref vth" written by the model's wake-up bench.
proc blocks::read_columns {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set columns {time {} en {} vbg {} vref {} vth {}}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path: line '$line' is not five columns"
        }
        foreach name {time en vbg vref vth} value $fields {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 100} {
        error "$path: too few samples"
    }
    return $columns
}

# CHANNEL
# The whole channel wakes from its sleep operating point at mid code, as case 1 of the wake bench,
# with the comparator as its load.
proc blocks::channel {select} {
    variable dir
    set name channel_r$select
    set params [dict merge [timing] [dict create select $select]]
    run model_channel $name $params [list [strobe_ref_file]]
    set raw [rawfile::read [file join $dir $name.raw]]
    return [dict create time [rawfile::column $raw time] en [rawfile::column $raw v(en)] \
        vbg [rawfile::column $raw v(vbg)] vref [rawfile::column $raw v(vref)] vth [rawfile::column $raw v(vth)]]
}

# The model's wake-up at mid code in one range, at the corner's supply and temperature.
proc blocks::model_wake {image select} {
    variable dir
    variable vdd
    variable temp
    set out [file join $dir model_r$select.txt]
    vvp $image +vdd=$vdd +temp=$temp +range=$select +code=128 +out=$out +stop_ns=3000
    return [read_columns $out]
}

# STATIC TRANSFER
# Parameters of an existing file, with some replaced.
proc blocks::read_params {path} {
    if {![file exists $path]} {
        error "parameter file $path missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set params [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path: line '$line' is not 'name value'"
        }
        dict set params {*}$fields
    }
    return $params
}

# The model's threshold at every code of one range: lists of codes and outputs.
proc blocks::model_transfer {image select} {
    variable dir
    variable vdd
    variable temp
    set out [file join $dir static_r$select.txt]
    vvp $image +vdd=$vdd +temp=$temp +range=$select +out=$out
    set handle [open $out r]
    set lines [split [read $handle] \n]
    close $handle
    set outputs {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] != [llength $outputs]} {
            error "$out: line '$line' out of order or garbled"
        }
        lappend outputs [lindex $fields 2]
    }
    if {[llength $outputs] != 256} {
        error "$out: [llength $outputs] codes where 256 were expected"
    }
    return $outputs
}
