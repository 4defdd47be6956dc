bandgap plain DC operating point, enable high, as an integrator runs it

.include spice/bandgap.spice

* SUPPLIES AND PINS
* DC sources, as an integrator ties them. The bench ramps them for its reference transient.
Vdd vdd 0 {vdd}
Ren vdd en 1k
Rpre 0 pre 1k

Xbandgap vdd 0 en pre vbg ibn bandgap

* NEXT-STAGE LOADS
Cvbg vbg 0 50f
Cibn ibn 0 30f

.control
op
let vbg_op = v(vbg)
let idd_op = -i(Vdd) * 1e6
echo "vbg_v = $&vbg_op"
echo "idd_ua = $&idd_op"
.endc

.end
