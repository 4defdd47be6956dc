strobe-ref output noise at the DAC output, estimated by .noise

.include spice/strobe_ref.spice

* The figure is an estimate from the small-signal .noise analysis at the awake operating point.
* The rppd units do contribute (thermal and 1/f terms per unit, seen once with a per-device summary).

* SUPPLIES AND PINS
* The AC value on Vdd only names the noise input. Without one, .noise stopped at its operating point.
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
let vth_op = v(vth)
set awake = 0
if abs(vth_op - 0.4) < 0.04
  set awake = 1
end
echo "vth_v = $&vth_op"
noise v(vth) Vdd dec 20 1k 1meg
setplot noise2
let vn = onoise_total * 1e3
if $awake = 1
  echo "vn_mvrms = $&vn"
else
  echo "operating point is not the awake state, no figure"
end
.endc
.end
