refbuf loop gain, broken between FB and INN, bandgap in front and the DAC at a given code

.include spice/bandgap.spice
.include spice/dac_r2r.spice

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

* CODE
* Each bit of the parameter code switches its pin to the ramped high level.
Eb0 b0_src 0 high 0 {floor(code/1) - 2*floor(code/2)}
Eb1 b1_src 0 high 0 {floor(code/2) - 2*floor(code/4)}
Eb2 b2_src 0 high 0 {floor(code/4) - 2*floor(code/8)}
Eb3 b3_src 0 high 0 {floor(code/8) - 2*floor(code/16)}
Eb4 b4_src 0 high 0 {floor(code/16) - 2*floor(code/32)}
Eb5 b5_src 0 high 0 {floor(code/32) - 2*floor(code/64)}
Eb6 b6_src 0 high 0 {floor(code/64) - 2*floor(code/128)}
Eb7 b7_src 0 high 0 {floor(code/128) - 2*floor(code/256)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Rb5 b5_src b5 1k
Rb6 b6_src b6 1k
Rb7 b7_src b7 1k

* CHANNEL
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuffer vdd 0 enb range vbg vref ibn fb inn refbuf
Xdac vdd vss_dac enb vref_dac b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f
* VREF route and the ladder's own VSS return, as in strobe_ref
Rw_vref vref vref_dac 6.6
Cw_vref vref_dac 0 30f
Rw_vss vss_dac 0 5.9
Cw_vss vss_dac 0 40f

* LOOP BREAK
* Zero-valued probe sources keep the operating point. The pair's gate is the driven side.
Vinj fb inn dc 0 ac 0
Iinj 0 inn dc 0 ac 0

* COMPARATOR LOAD
Vinp vinp 0 {0.4*gain*code/256}
Xcmp vddc 0 vinp vth outp outn ibias cmp_pair
Ibias vddc ibias 10u

.control
* OPERATING POINT
* small_signal.tcl supplies every node's nodeset from the end of a supply ramp and checks that
* this solution is the ramp's state.
op
let vbg_op = v(vbg)
let vref_op = v(vref)
echo "vbg_op_v = $&vbg_op"
echo "vref_v = $&vref_op"
set awake = 0
if abs(vbg_op - 0.4) < 0.04
  set awake = 1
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
