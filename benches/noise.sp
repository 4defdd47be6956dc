strobe-ref output noise at the DAC output, estimated by .noise

.include spice/strobe_ref.spice

* The figure is an estimate from the small-signal .noise analysis at the awake operating point.
* The rppd units do contribute (thermal and 1/f terms per unit, seen once with a per-device summary).

* SUPPLIES AND PINS
* The AC value on Vdd only names the noise input. Without one, .noise stopped at its operating point.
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

noise v(vth) Vdd dec 20 1k 1meg
* The integrated noise is the last plot that noise makes.
let vn = onoise_total * 1e3
if $awake = 1
  echo "vn_mvrms = $&vn"
else
  echo "operating point is not the awake state, no figure"
end
.endc
.end
