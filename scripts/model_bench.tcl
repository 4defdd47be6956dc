# Block runs that give the real-number model its parameters, and runs of the model in Icarus.
# Used by the model and model_dac benches, with the corner that signoff sets in the environment.

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable edge 200e-9   ;# EN edge in every wake deck
    variable pre 500e-9    ;# PRE width, as in the wake bench
    variable tolerance 0.004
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

proc blocks::write_deck {name title body} {
    variable dir
    variable header
    variable netlist
    set handle [open [file join $dir $name.sp] w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle $body
    puts $handle ".end"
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

# strobe_ref as the product defines it, without its include of the schematic bandgap, because the
# netlist from signoff already holds the bandgap's extraction.
proc blocks::strobe_ref_subckt {} {
    variable root
    set handle [open [file join $root spice strobe_ref.spice] r]
    set text [read $handle]
    close $handle
    set kept {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[string match -nocase ".include*" [string trim $line]]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

proc blocks::code_pins {code} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "high" : "0"}]
        lappend lines "Rb$bit $level b$bit 1k"
    }
    return [join $lines \n]
}

# EN, PRE, RANGE and mid code through 1 kOhm, EN at the edge and PRE for its width
proc blocks::pin_drivers {select} {
    variable vdd
    variable edge
    variable pre
    set t1 [expr {$edge + 100e-12}]
    set t2 [expr {$edge + $pre}]
    set t3 [expr {$t2 + 100e-12}]
    set range [expr {$select ? $vdd : 0}]
    return [subst {Vddc vddc 0 $vdd
Vhigh high 0 $vdd
Ven en_s 0 PWL(0 0 $edge 0 $t1 $vdd)
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 $edge 0 $t1 $vdd $t2 $vdd $t3 0)
Rpre pre_s pre 1k
Vrange range_s 0 $range
Rrange range_s range 1k
[code_pins 128]}]
}

# CORE
# The bandgap wakes from its sleep operating point with the buffer's input as its load (the stand-in
# of the bandgap's own settling bench), then VBG is taken at three temperatures and two supplies.
proc blocks::core {} {
    variable tolerance
    variable edge
    variable pre
    variable vdd
    variable dir
    set t1 [expr {$edge + 100e-12}]
    set t2 [expr {$edge + $pre}]
    set t3 [expr {$t2 + 100e-12}]
    write_deck core "model: bandgap wake-up and VBG against temperature and supply" [subst {
* SUPPLY, ENABLE AND PRECHARGE
* EN and PRE follow the supply source, so that one alter moves all three.
Vsup vdd 0 $vdd
Vstep step 0 PWL(0 0 $edge 0 $t1 1)
Vpstep pstep 0 PWL(0 0 $edge 0 $t1 1 $t2 1 $t3 0)
Ben en_s 0 V = v(vdd) * v(step)
Ren en_s en 1k
Bpre pre_s 0 V = v(vdd) * v(pstep)
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the bandgap's settling bench: 100 fF for the buffer's bootstrapped pair and route,
* and a copy of the buffer's bias mirror on IBN
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 0.5n 2.5u
set filetype=ascii
write core.raw v(en) v(vbg)
destroy all

* VBG POINTS
foreach t -40 25 85
  option temp=\$t
  foreach v 1.08 1.32
    alter vsup dc=\$v
    tran 2n 2u
    meas tran vbg_point avg v(vbg) from=1.7u to=2u
    echo "vbg_at \$t \$v \$&vbg_point"
    unlet vbg_point
    destroy all
  end
end
.endc
}]
    set text [ngspice core]
    set raw [rawfile::read [file join $dir core.raw]]
    set times [rawfile::column $raw time]
    set vbg [rawfile::column $raw v(vbg)]
    set final [measure::window_mean $times $vbg [expr {[lindex $times end] - 0.5e-6}] [lindex $times end]]
    set startup [model_fit::startup $times $vbg $edge $final]
    # The time constant is the one with which the model's slew and exponential reach the 0.4% band
    # when the block does. The fall of PRE disturbs VBG by about 0.5% at 0.5 us, an event of its
    # own that the model leaves out, so the block's settling is read before it.
    set release [expr {$edge + [dict get $startup release]}]
    lassign [model_fit::window $times $vbg 0 [expr {$edge + $pre}]] times vbg
    set settled [measure::settle_time $times $vbg $release $final $tolerance]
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

# BUFFER
# The awake bandgap biases refbuf through IBN. refbuf's input first sits at the level the start-up
# drives VBG to, as in a wake-up, then steps to VBG through a copy of R4 (the bandgap's output
# resistance). The ladder at mid code and the comparator load the output.
proc blocks::buffer {select kick} {
    variable tolerance
    variable vdd
    variable dir
    set step 1.5e-6
    set name buffer_r$select
    write_deck $name "model: refbuf step out of overload, range $select" [subst {
Vsup vdd 0 $vdd
[pin_drivers $select]

* ENABLE INVERTER
* as in strobe_ref
XMenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

Xbg vdd 0 en pre vbg ibn bandgap
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1

* INPUT STEP
Vhold hold 0 PWL(0 1 $step 1 [expr {$step + 1e-9}] 0)
Bin vin_s 0 V = v(vbg) + v(hold) * ($kick - v(vbg))
XR4a vin_s r4a 0 rppd w=0.5u l=40u m=1 b=0
XR4b r4a r4b 0 rppd w=0.5u l=40u m=1 b=0
XR4c r4b vin 0 rppd w=0.5u l=37u m=1 b=0

Xbuf vdd 0 enb range vin vref ibn fb fb refbuf
Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vin vin 0 15f
Cw_ibn ibn 0 30f
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f

* COMPARATOR LOAD
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 [expr {0.2 * ($select + 1)}]
Rinn vinn_s vinn 10k

.control
tran 0.5n 3u
set filetype=ascii
write $name.raw v(vin) v(vref) v(vth)
.endc
}]
    ngspice $name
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
    variable vdd
    variable dir
    set sources {}
    for {set bit 0} {$bit < 8} {incr bit} {
        append sources "Vb$bit b${bit}_s 0 0\nRb$bit b${bit}_s b$bit 1k\n"
    }
    write_deck dac "model: dac_r2r bit weights and settling" [subst {
Vsup vdd 0 $vdd
Vddc vddc 0 $vdd
Venb enb_s 0 0
Renb enb_s enb 1k
Vsrc vref_s 0 0.4
Rsrc vref_s vref 50
$sources
Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn 0 0.2

.control
* WEIGHTS
foreach r 0 1
  if \$r = 0
    alter vsrc dc=0.4
  else
    alter vsrc dc=0.8
  end
  op
  let out = v(vth)
  let ref = v(vref)
  echo "dac_zero \$r \$&out \$&ref"
  destroy all
  foreach k 0 1 2 3 4 5 6 7
    alter vb\$k dc=$vdd
    op
    let out = v(vth)
    let ref = v(vref)
    echo "dac_bit \$r \$k \$&out \$&ref"
    destroy all
    alter vb\$k dc=0
  end
end
.endc
}]
    set text [ngspice dac]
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
    variable vdd
    variable dir
    write_deck ladder "model: dac_r2r settling from a VREF step at mid code" [subst {
Vsup vdd 0 $vdd
Vddc vddc 0 $vdd
Vhigh high 0 $vdd
Venb enb_s 0 0
Renb enb_s enb 1k
Vsrc vref_s 0 PWL(0 0 10n 0 10.1n 0.8)
Rsrc vref_s vref 50
[code_pins 128]
Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn 0 0.4

.control
tran 0.05n 300n
set filetype=ascii
write ladder.raw v(vref) v(vth)
.endc
}]
    ngspice ladder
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
    foreach select {0 1} {
        set buffer [buffer $select [dict get $startup kick]]
        dict set params buf_gain_r$select [dict get $buffer gain]
        dict set params buf_overload_drop_r${select}_v [expr {$vdd - [dict get $buffer overload]}]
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
    variable vdd
    variable dir
    set name channel_r$select
    write_deck $name "model: strobe_ref wake-up from sleep, mid code, range $select" [subst {
[strobe_ref_subckt]

Vdd vdd 0 $vdd
[pin_drivers $select]

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 [expr {0.2 * ($select + 1)}]
Rinn vinn_s vinn 10k

.control
tran 1n 3u
set filetype=ascii
write $name.raw v(en) v(vbg) v(vref) v(vth)
.endc
}]
    ngspice $name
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
