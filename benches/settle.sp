bandgap settling from enable, with the rest of the channel as its load

.include spice/strobe_ref.spice

.param tedge=200n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k

* MID CODE, 0.8 V RANGE
Vhigh high 0 {vdd}
Rrange high range 1k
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
tran 1n 4u
set filetype=ascii
write settle.raw v(en) v(vbg)
.endc
.end
