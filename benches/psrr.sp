strobe-ref supply rejection at 10 kHz, mid code, 0.8 V range

.include spice/strobe_ref.spice

* SUPPLIES AND PINS
* Only VDD carries the AC signal. The pin drivers and the comparator's VDDC stay quiet.
* Each supply ramps for the wake-up transient, and its DC value serves every other analysis.
Vdd vdd 0 DC {vdd} AC 1 PWL(0 0 100u {vdd})
Vddc vddc 0 DC {vdd} PWL(0 0 100u {vdd})
Vhigh high 0 DC {vdd} PWL(0 0 100u {vdd})
Ren high en 1k
Rpre 0 pre 1k
Rrange high range 1k

* MID CODE
Rb7 high b7 1k
Rb6 0 b6 1k
Rb5 0 b5 1k
Rb4 0 b4 1k
Rb3 0 b3 1k
Rb2 0 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 0.4
Rinn vinn_s vinn 10k

* AWAKE STATE
* These nodesets hold the awake state, which the control section copies from the end of the
* supply ramp. Newton iteration and stepping alone found a second solution at the slow corner.
.param ns_gate=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_ibn=0 ns_ve2=0
.param ns_vddc=0 ns_vc=0 ns_vr=0 ns_n1=0 ns_nd=0 ns_tail=0
.param ns_cs=0 ns_start_enb=0 ns_start_fc=0 ns_start_nt=0 ns_start_x=0 ns_start_y=0
.param ns_start_sn=0 ns_start_vr=0 ns_start_cs=0 ns_vref=0 ns_vth=0 ns_out1=0
.param ns_pbias=0 ns_btail=0 ns_mir=0
.nodeset v(xdut.xbandgap.gate)={ns_gate} v(xdut.xbandgap.va)={ns_va} v(xdut.xbandgap.vb)={ns_vb}
.nodeset v(vbg)={ns_vbg} v(xdut.ibn)={ns_ibn} v(xdut.xbandgap.xcore_ve2)={ns_ve2}
.nodeset v(xdut.xbandgap.xcore_vddc)={ns_vddc} v(xdut.xbandgap.xcore_vc)={ns_vc} v(xdut.xbandgap.xcore_vr)={ns_vr}
.nodeset v(xdut.xbandgap.xamp_n1)={ns_n1} v(xdut.xbandgap.xamp_nd)={ns_nd} v(xdut.xbandgap.xamp_tail)={ns_tail}
.nodeset v(xdut.xbandgap.xamp_cs)={ns_cs} v(xdut.xbandgap.xstart_enb)={ns_start_enb} v(xdut.xbandgap.xstart_fc)={ns_start_fc}
.nodeset v(xdut.xbandgap.xstart_nt)={ns_start_nt} v(xdut.xbandgap.xstart_x)={ns_start_x} v(xdut.xbandgap.xstart_y)={ns_start_y}
.nodeset v(xdut.xbandgap.xstart_sn)={ns_start_sn} v(xdut.xbandgap.xstart_vr)={ns_start_vr} v(xdut.xbandgap.xstart_cs)={ns_start_cs}
.nodeset v(vref)={ns_vref} v(vth)={ns_vth} v(xdut.xbuffer.out1)={ns_out1}
.nodeset v(xdut.xbuffer.pbias)={ns_pbias} v(xdut.xbuffer.tail)={ns_btail} v(xdut.xbuffer.mir)={ns_mir}

.control
set ramp_step = 100n

* RAMP
* uic, so that the transient needs no operating point
tran $ramp_step 120u 0 $ramp_step uic
let last = length(time) - 1
let ramp_end = v(vth)[last]
set ramp_vth = $&ramp_end
echo "ramp_vth_v = $ramp_vth"

* NODESETS FROM THE RAMP
let final = v(xdut.xbandgap.gate)[last]
alterparam ns_gate=$&final
let final = v(xdut.xbandgap.va)[last]
alterparam ns_va=$&final
let final = v(xdut.xbandgap.vb)[last]
alterparam ns_vb=$&final
let final = v(vbg)[last]
alterparam ns_vbg=$&final
let final = v(xdut.ibn)[last]
alterparam ns_ibn=$&final
let final = v(xdut.xbandgap.xcore_ve2)[last]
alterparam ns_ve2=$&final
let final = v(xdut.xbandgap.xcore_vddc)[last]
alterparam ns_vddc=$&final
let final = v(xdut.xbandgap.xcore_vc)[last]
alterparam ns_vc=$&final
let final = v(xdut.xbandgap.xcore_vr)[last]
alterparam ns_vr=$&final
let final = v(xdut.xbandgap.xamp_n1)[last]
alterparam ns_n1=$&final
let final = v(xdut.xbandgap.xamp_nd)[last]
alterparam ns_nd=$&final
let final = v(xdut.xbandgap.xamp_tail)[last]
alterparam ns_tail=$&final
let final = v(xdut.xbandgap.xamp_cs)[last]
alterparam ns_cs=$&final
let final = v(xdut.xbandgap.xstart_enb)[last]
alterparam ns_start_enb=$&final
let final = v(xdut.xbandgap.xstart_fc)[last]
alterparam ns_start_fc=$&final
let final = v(xdut.xbandgap.xstart_nt)[last]
alterparam ns_start_nt=$&final
let final = v(xdut.xbandgap.xstart_x)[last]
alterparam ns_start_x=$&final
let final = v(xdut.xbandgap.xstart_y)[last]
alterparam ns_start_y=$&final
let final = v(xdut.xbandgap.xstart_sn)[last]
alterparam ns_start_sn=$&final
let final = v(xdut.xbandgap.xstart_vr)[last]
alterparam ns_start_vr=$&final
let final = v(xdut.xbandgap.xstart_cs)[last]
alterparam ns_start_cs=$&final
let final = v(vref)[last]
alterparam ns_vref=$&final
let final = v(vth)[last]
alterparam ns_vth=$&final
let final = v(xdut.xbuffer.out1)[last]
alterparam ns_out1=$&final
let final = v(xdut.xbuffer.pbias)[last]
alterparam ns_pbias=$&final
let final = v(xdut.xbuffer.tail)[last]
alterparam ns_btail=$&final
let final = v(xdut.xbuffer.mir)[last]
alterparam ns_mir=$&final
reset

* OPERATING POINT
op
let vbg_op = v(vbg)
let vth_op = v(vth)
let op_shift = abs(vth_op - $ramp_vth)
let op_shift_uv = op_shift*1e6
echo "op_shift_uv = $&op_shift_uv"
set awake = 0
if abs(vth_op - 0.4) < 0.04
  if op_shift < 1m
    set awake = 1
  end
end
echo "vbg_v = $&vbg_op"
echo "vth_v = $&vth_op"
ac lin 1 10k 10k
let psrr = -db(v(vth))
let gate_follow = mag(v(xdut.xbandgap.gate))
let vbg_rejection = -db(v(vbg))
let psrr_10k = psrr
let follow_10k = gate_follow
let vbg_10k = vbg_rejection
if $awake = 1
  echo "psrr_db = $&psrr_10k"
else
  echo "operating point is not the awake state, no figure"
end
echo "gate_follow = $&follow_10k"
echo "vbg_psrr_db = $&vbg_10k"

* SWEEP FOR THE DATASHEET
ac dec 10 100 10meg
set sweep_plot = $curplot
let rejection = -db(v(vth))
let hz = real(frequency)
setplot new
let freq = {$sweep_plot}.hz
let psrr_db = {$sweep_plot}.rejection
setscale freq
set filetype=ascii
write psrr.raw psrr_db
.endc
.end
