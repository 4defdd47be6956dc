strobe-ref wake-up from enable, mid code

.include spice/strobe_ref.spice

.param vrange={vdd*(gain-1)}
.param tedge=200n
.param trail=1n
.param tpre=500n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* CASE 1: FROM SLEEP OPERATING POINT
Ven1 en1_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd})
Ren1 en1_s en1 1k
Vpre1 pre1_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+tpre} {vdd} {tedge+tpre+100p} 0)
Rpre1 pre1_s pre1 1k
Xdut1 vdd 0 en1 pre1 range b0 b1 b2 b3 b4 b5 b6 b7 vth1 vbg1 vref1 strobe_ref
Xload1 vddc 0 vth1 vinn outp1 outn1 ibias1 cmp_pair
Ibias1 vddc ibias1 10u

* CASE 2: INTERNAL NODES AT THE OPPOSITE RAIL
* The operating point holds each high-impedance node at the rail opposite its sleep level,
* and EN rises 1 ns after release, before the sleep switches can restore them.
Ven2 en2_s 0 PWL(0 0 {trail} 0 {trail+100p} {vdd})
Ren2 en2_s en2 1k
Vpre2 pre2_s 0 PWL(0 0 {trail} 0 {trail+100p} {vdd} {trail+tpre} {vdd} {trail+tpre+100p} 0)
Rpre2 pre2_s pre2 1k
Xdut2 vdd 0 en2 pre2 range b0 b1 b2 b3 b4 b5 b6 b7 vth2 vbg2 vref2 strobe_ref
Xload2 vddc 0 vth2 vinn outp2 outn2 ibias2 cmp_pair
Ibias2 vddc ibias2 10u
* The bandgap is simulated from its flat extraction, where an inner net x/n is named x_n.
.ic v(xdut2.xbandgap.gate)=0 v(xdut2.xbandgap.xamp_n1)=0 v(xdut2.xbandgap.xstart_sn)={vdd}
+ v(xdut2.xbuffer.out1)={vdd} v(xdut2.ibn)={vdd} v(vbg2)={vdd} v(vref2)={vdd} v(vth2)={vdd}

* STATIC PINS
* mid code 128 and the range from the row parameter
Vrange range_s 0 {vrange}
Rrange range_s range 1k
Vhigh high 0 {vdd}
Rb7 high b7 1k
Rb6 0 b6 1k
Rb5 0 b5 1k
Rb4 0 b4 1k
Rb3 0 b3 1k
Rb2 0 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k
Vinn vinn_s 0 {0.2*gain}
Rinn vinn_s vinn 10k

.control
tran 1n 4u
set filetype=ascii
write wake.raw v(en1) v(vth1) v(vbg1) v(vref1) v(en2) v(vth2) v(vbg2) v(vref2)
.endc
.end
