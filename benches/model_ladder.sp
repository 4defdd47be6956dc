model: dac_r2r settling from a VREF step at mid code

Vsup vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vhigh high 0 {vdd}
Venb enb_s 0 0
Renb enb_s enb 1k
Vsrc vref_s 0 PWL(0 0 10n 0 10.1n 0.8)
Rsrc vref_s vref 50
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k
Rb4 0 b4 1k
Rb5 0 b5 1k
Rb6 0 b6 1k
Rb7 high b7 1k
Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn 0 0.4

.control
tran 0.05n 300n
set filetype=ascii
write ladder.raw v(vref) v(vth)
.endc
.end
