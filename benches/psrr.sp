strobe-ref supply rejection at 10 kHz, mid code, 0.8 V range

.include spice/strobe_ref.spice

* SUPPLIES AND PINS
* Only VDD carries the AC signal. The pin drivers and the comparator's VDDC stay quiet.
Vdd vdd 0 DC {vdd} AC 1
Vddc vddc 0 {vdd}
Vhigh high 0 {vdd}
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
* The operating point always comes from a transient with a 100 us supply ramp, as in the startup
* bench. Newton iteration and stepping found a second solution at the slow corner, with the same VTH,
* whose AC response a 10 kHz transient check did not reproduce.
* Steps of 100 ns follow the slow ramp closely enough and take a quarter of the time of 10 ns.
optran 1 0 0 100n 120u 100u
op
let vbg_op = v(vbg)
let vth_op = v(vth)
set awake = 0
if abs(vth_op - 0.4) < 0.04
  set awake = 1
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
let rejection = -db(v(vth))
let hz = real(frequency)
setplot new
let freq = ac2.hz
let psrr_db = ac2.rejection
setscale freq
set filetype=ascii
write psrr.raw psrr_db
.endc
.end
