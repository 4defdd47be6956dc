bandgap start-up on a 1 us supply ramp from all nodes at 0 V, enable high, no precharge

.include spice/bandgap.spice

Vsup vdd 0 PWL(0 0 1u {vdd})
Ren vdd en 1k
Vpre pre0 0 0
Rpre pre0 pre 1k

xbg vdd 0 en pre vbg ibn bandgap

* NEXT-STAGE LOADS
Cvbg vbg 0 50f
Cibn ibn 0 30f

.control
* uic keeps an operating point from choosing the state
tran 5n 10u uic
meas tran vbg_end find v(vbg) at=10u
meas tran va_end find v(xbg.va) at=10u
meas tran i_end avg i(Vsup) from=9u to=10u
let i_bandgap = -i_end*1e6
echo "vbg_v = $&vbg_end"
echo "va_v = $&va_end"
echo "i_bandgap_ua = $&i_bandgap"
.endc

.end
