model: strobe_ref wake-up from its sleep operating point at mid code

* Run by the model bench, which sets select (0 for the 0.4 V range, 1 for the 0.8 V range),
* edge and pre, and includes strobe_ref without its own include of the bandgap.

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vhigh high 0 {vdd}

* PINS
Ven en_s 0 PWL(0 0 {edge} 0 {edge+100p} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {edge} 0 {edge+100p} {vdd} {edge+pre} {vdd} {edge+pre+100p} 0)
Rpre pre_s pre 1k
Vrange range_s 0 {select*vdd}
Rrange range_s range 1k
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k
Rb4 0 b4 1k
Rb5 0 b5 1k
Rb6 0 b6 1k
Rb7 high b7 1k

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 {0.2*(select+1)}
Rinn vinn_s vinn 10k

.control
tran 1n 3u
set filetype=ascii
write channel.raw v(en) v(vbg) v(vref) v(vth)
.endc
.end
