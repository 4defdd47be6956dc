refbuf loop gain, broken between FB and INN, bandgap in front and the DAC at code 85

.include spice/bandgap.spice

* SUPPLIES AND PINS
* Each supply ramps for the wake-up transient, and its DC value serves every other analysis.
Vdd vdd 0 DC {vdd} PWL(0 0 100u {vdd})
Vddc vddc 0 DC {vdd} PWL(0 0 100u {vdd})
Vhigh high 0 DC {vdd} PWL(0 0 100u {vdd})
Ren high en 1k
Renb 0 enb 1k
Rpre 0 pre 1k
Vrange range_src 0 DC {vdd*(gain-1)} PWL(0 0 100u {vdd*(gain-1)})
Rrange range_src range 1k

* CODE 85
Rb0 high b0 1k
Rb1 0 b1 1k
Rb2 high b2 1k
Rb3 0 b3 1k
Rb4 high b4 1k
Rb5 0 b5 1k
Rb6 high b6 1k
Rb7 0 b7 1k

* CHANNEL
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuffer vdd 0 enb range vbg vref ibn fb inn refbuf
Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f

* LOOP BREAK
* Zero-valued probe sources keep the operating point. The pair's gate is the driven side.
Vinj fb inn dc 0 ac 0
Iinj 0 inn dc 0 ac 0

* COMPARATOR LOAD
Vinp vinp 0 {0.4*gain*85/256}
Xcmp vddc 0 vinp vth outp outn ibias cmp_pair
Ibias vddc ibias 10u

* AWAKE STATE
* These nodesets hold the awake state, which the control section copies from the end of the
* supply ramp, because the bandgap also has a zero-current solution.
.param ns_gate=0 ns_va=0 ns_vb=0 ns_vbg=0 ns_ibn=0 ns_ve2=0
.param ns_vddc=0 ns_vc=0 ns_vr=0 ns_n1=0 ns_nd=0 ns_tail=0
.param ns_cs=0 ns_start_enb=0 ns_start_fc=0 ns_start_nt=0 ns_start_x=0 ns_start_y=0
.param ns_start_sn=0 ns_start_vr=0 ns_start_cs=0 ns_vref=0 ns_vth=0 ns_out1=0
.param ns_pbias=0 ns_btail=0 ns_mir=0
.nodeset v(xbandgap.gate)={ns_gate} v(xbandgap.va)={ns_va} v(xbandgap.vb)={ns_vb}
.nodeset v(vbg)={ns_vbg} v(ibn)={ns_ibn} v(xbandgap.xcore_ve2)={ns_ve2}
.nodeset v(xbandgap.xcore_vddc)={ns_vddc} v(xbandgap.xcore_vc)={ns_vc} v(xbandgap.xcore_vr)={ns_vr}
.nodeset v(xbandgap.xamp_n1)={ns_n1} v(xbandgap.xamp_nd)={ns_nd} v(xbandgap.xamp_tail)={ns_tail}
.nodeset v(xbandgap.xamp_cs)={ns_cs} v(xbandgap.xstart_enb)={ns_start_enb} v(xbandgap.xstart_fc)={ns_start_fc}
.nodeset v(xbandgap.xstart_nt)={ns_start_nt} v(xbandgap.xstart_x)={ns_start_x} v(xbandgap.xstart_y)={ns_start_y}
.nodeset v(xbandgap.xstart_sn)={ns_start_sn} v(xbandgap.xstart_vr)={ns_start_vr} v(xbandgap.xstart_cs)={ns_start_cs}
.nodeset v(vref)={ns_vref} v(vth)={ns_vth} v(xbuffer.out1)={ns_out1}
.nodeset v(xbuffer.pbias)={ns_pbias} v(xbuffer.tail)={ns_btail} v(xbuffer.mir)={ns_mir}

.control
set ramp_step = 100n

* RAMP
* uic, so that the transient needs no operating point
tran $ramp_step 120u 0 $ramp_step uic
let last = length(time) - 1
let ramp_end = v(vref)[last]
set ramp_vref = $&ramp_end
echo "ramp_vref_v = $ramp_vref"

* NODESETS FROM THE RAMP
let final = v(xbandgap.gate)[last]
alterparam ns_gate=$&final
let final = v(xbandgap.va)[last]
alterparam ns_va=$&final
let final = v(xbandgap.vb)[last]
alterparam ns_vb=$&final
let final = v(vbg)[last]
alterparam ns_vbg=$&final
let final = v(ibn)[last]
alterparam ns_ibn=$&final
let final = v(xbandgap.xcore_ve2)[last]
alterparam ns_ve2=$&final
let final = v(xbandgap.xcore_vddc)[last]
alterparam ns_vddc=$&final
let final = v(xbandgap.xcore_vc)[last]
alterparam ns_vc=$&final
let final = v(xbandgap.xcore_vr)[last]
alterparam ns_vr=$&final
let final = v(xbandgap.xamp_n1)[last]
alterparam ns_n1=$&final
let final = v(xbandgap.xamp_nd)[last]
alterparam ns_nd=$&final
let final = v(xbandgap.xamp_tail)[last]
alterparam ns_tail=$&final
let final = v(xbandgap.xamp_cs)[last]
alterparam ns_cs=$&final
let final = v(xbandgap.xstart_enb)[last]
alterparam ns_start_enb=$&final
let final = v(xbandgap.xstart_fc)[last]
alterparam ns_start_fc=$&final
let final = v(xbandgap.xstart_nt)[last]
alterparam ns_start_nt=$&final
let final = v(xbandgap.xstart_x)[last]
alterparam ns_start_x=$&final
let final = v(xbandgap.xstart_y)[last]
alterparam ns_start_y=$&final
let final = v(xbandgap.xstart_sn)[last]
alterparam ns_start_sn=$&final
let final = v(xbandgap.xstart_vr)[last]
alterparam ns_start_vr=$&final
let final = v(xbandgap.xstart_cs)[last]
alterparam ns_start_cs=$&final
let final = v(vref)[last]
alterparam ns_vref=$&final
let final = v(vth)[last]
alterparam ns_vth=$&final
let final = v(xbuffer.out1)[last]
alterparam ns_out1=$&final
let final = v(xbuffer.pbias)[last]
alterparam ns_pbias=$&final
let final = v(xbuffer.tail)[last]
alterparam ns_btail=$&final
let final = v(xbuffer.mir)[last]
alterparam ns_mir=$&final
reset

* OPERATING POINT
op
let vbg_op = v(vbg)
let vref_op = v(vref)
echo "vbg_v = $&vbg_op"
echo "vref_v = $&vref_op"
let op_shift = abs(vref_op - $ramp_vref)
let op_shift_uv = op_shift*1e6
echo "op_shift_uv = $&op_shift_uv"
set awake = 0
if abs(vbg_op - 0.4) < 0.04
  if op_shift < 1m
    set awake = 1
  end
end

alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 50 10 1g
set voltage_plot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 10 1g
set current_plot = $curplot

* TIAN
let vinn = {$voltage_plot}.v(inn)
let icur = {$current_plot}.i(vinj)
let tvolt = -(vinn+1)/vinn
let tcur = -icur/(1+icur)
let loop = (tvolt*tcur-1)/(tvolt+tcur+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf

let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_db = loop_db[0]
let dc_ph = loop_ph[0]
if $awake = 1
  echo "dc_gain_db = $&dc_db"
  echo "dc_phase_deg = $&dc_ph"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
else
  echo "operating point is not the awake state, no figure"
end
.endc

.end
