bandgap core loop gain, broken at GATE with the IBN path live

* SUPPLIES AND PINS
* The PWL ramp drives the wake-up transient, and the DC value every other analysis.
Vsup vdd 0 DC {vdd} PWL(0 0 100u {vdd})
Ren vdd en 1k
Venb enb0 0 0
Renb enb0 enb 1k
Vpre pre0 0 0
Rpre pre0 pre 1k

xcore vdd 0 enb gate va vb vbg ibn bgr_core
xamp vdd 0 enb vb va out bgr_opamp
xstart vdd 0 en pre gate va bgr_startup

* LOOP BREAK
* Zero-valued probe sources keep the operating point. The start-up stays on the core side.
Vinj out gate dc 0 ac 0
Iinj 0 gate dc 0 ac 0

* WIRE AND NEXT-STAGE LOADS
* The parts are simulated from their schematics, so the wiring capacitance of the drawn bandgap's
* extraction (to VSS plus coupling) is added here, with the buffer's input and bias on VBG and IBN.
Cgate gate 0 115f
Cout out 0 115f
Cva va 0 178f
Cvb vb 0 77f
Cve2 xcore.ve2 0 435f
Cvbg vbg 0 116f
Cibn ibn 0 101f

.control
* OPERATING POINT
* small_signal.tcl supplies every node's nodeset from the end of a supply ramp and checks that
* this solution is the ramp's state.
op
let vbg_op = v(vbg)
echo "vbg_op_v = $&vbg_op"
set awake = 0
if abs(vbg_op - 0.4) < 0.04
  set awake = 1
end

alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 100 1g
set voltage_plot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g
set current_plot = $curplot

* TIAN
let vgate = {$voltage_plot}.v(gate)
let icur = {$current_plot}.i(vinj)
let tvolt = -(vgate+1)/vgate
let tcur = -icur/(1+icur)
let loop = (tvolt*tcur-1)/(tvolt+tcur+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf

let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_db = loop_db[0]
echo "dc_gain_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
if $awake = 1
  echo "pm_deg = $&pm"
else
  echo "operating point is not the awake state, no figure"
end
.endc

.end
