bandgap start-up on a slow supply ramp, enable high, no precharge

.include spice/bandgap.spice

Vsup vdd 0 PWL(0 0 100u {vdd})
Ren vdd en 1k
Vpre pre0 0 0
Rpre pre0 pre 1k

xbg vdd 0 en pre vbg ibn bandgap

* NEXT-STAGE LOADS
Cvbg vbg 0 50f
Cibn ibn 0 30f

.control
tran 20n 120u
meas tran vbg_end find v(vbg) at=120u
meas tran sense_end find v(xbg.xstart.sn) at=120u
echo "vbg_v = $&vbg_end"
echo "sense_v = $&sense_end"
.endc

.end
