strobe-ref supply current, active at code 85 in the 0.8 V range and powered down

.include spice/strobe_ref.spice

.param tedge=200n
.param toff=6u

* SUPPLIES
* Vdd feeds strobe_ref alone; the comparator load has its own VDDC, so its current is not counted.
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {toff} {vdd} {toff+100p} 0)
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k

* CODE 85 (01010101), 0.8 V RANGE
Vhigh high 0 {vdd}
Rrange high range 1k
Rb7 0 b7 1k
Rb6 high b6 1k
Rb5 0 b5 1k
Rb4 high b4 1k
Rb3 0 b3 1k
Rb2 high b2 1k
Rb1 0 b1 1k
Rb0 high b0 1k

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 {0.8*85/256}
Rinn vinn_s vinn 10k

.control
tran 20n 30u
meas tran i_on avg i(Vdd) from=4.5u to=5.5u
meas tran i_off avg i(Vdd) from=25u to=30u
let i_active = -i_on*1e6
let i_pd = -i_off*1e9
echo "i_active_ua = $&i_active"
echo "i_pd_na = $&i_pd"
.endc
.end
