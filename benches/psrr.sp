strobe-ref supply rejection at 10 kHz, mid code, 0.8 V range

.include spice/strobe_ref.spice

* SUPPLIES AND PINS
* Only VDD carries the AC signal. The pin drivers and the comparator's VDDC stay quiet.
* Each supply ramps for the wake-up transient, and its DC value serves every other analysis.
* VDD comes through 5 Ohm, about the supply rail and bond wire that one channel shares with the
* receiver, and the rejection is taken against the VDD pin, not the ideal source.
Vdd vdd_source 0 DC {vdd} AC 1 PWL(0 0 100u {vdd})
Rvdd vdd_source vdd 5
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

.control
* OPERATING POINT
* small_signal.tcl supplies every node's nodeset from the end of a supply ramp and checks that
* this solution is the ramp's state.
op
let vbg_op = v(vbg)
let vth_op = v(vth)
echo "vbg_op_v = $&vbg_op"
echo "vth_v = $&vth_op"
set awake = 0
if abs(vth_op - 0.4) < 0.04
  set awake = 1
end

ac lin 1 10k 10k
let psrr = -db(v(vth)/v(vdd))
let gate_follow = mag(v(xdut.xbandgap.gate)/v(vdd))
let vbg_rejection = -db(v(vbg)/v(vdd))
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
let rejection = -db(v(vth)/v(vdd))
let hz = real(frequency)
setplot new
let freq = {$sweep_plot}.hz
let psrr_db = {$sweep_plot}.rejection
setscale freq
set filetype=ascii
write psrr.raw psrr_db
.endc
.end
