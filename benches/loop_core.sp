bandgap core loop gain, broken at GATE with the IBN path live

Vsup vdd 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 1k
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
* The parts are simulated from their schematics here, so the wiring capacitance of the drawn
* bandgap's extraction is added by hand: GATE 150 fF (split across the break), VA 76 fF,
* VB 57 fF, VBG 37 fF and IBN 47 fF, plus the buffer's input and bias on VBG and IBN.
Cgate gate 0 75f
Cout out 0 75f
Cva va 0 76f
Cvb vb 0 57f
Cvbg vbg 0 87f
Cibn ibn 0 77f

.control
* The operating point comes from a transient with a 100 us supply ramp, as in the startup bench.
* Plain Newton iteration and stepping land in the zero-current state at the slow corner.
optran 1 0 0 10n 120u 100u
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
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g

* TIAN
let vgate = ac1.v(gate)
let icur = ac2.i(vinj)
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
