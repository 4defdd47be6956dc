model: bandgap VBG against a slow supply ramp, enable high, no precharge

* The supply ramps from 0 V to the corner's supply in 100 us, slowly enough that VBG follows
* its static curve within a few millivolts of supply. EN follows the supply through 1 kOhm,
* and the start-up's detector alone starts the core, as in a power-on with EN tied high.
.param ramp=100u

Vsup vdd 0 PWL(0 0 {ramp} {vdd})
Ren vdd en 1k
Vpre pre_s 0 0
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the core run
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
* uic keeps an operating point from choosing the state
tran 10n 110u uic
set filetype=ascii
write supply.raw v(vdd) v(vbg)
.endc
.end
