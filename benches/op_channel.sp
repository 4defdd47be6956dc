strobe-ref plain DC operating point, mid code, 0.8 V range, as an integrator runs it

.include spice/strobe_ref.spice

* SUPPLIES AND PINS
* DC sources, as an integrator ties them. The bench ramps them for its reference transient.
Vdd vdd 0 {vdd}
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
op
let vbg_op = v(vbg)
let vth_op = v(vth)
let idd_op = -i(Vdd) * 1e6
echo "vbg_v = $&vbg_op"
echo "vth_v = $&vth_op"
echo "idd_ua = $&idd_op"
.endc

.end
