strobe-ref whole channel, threshold error at five codes in both ranges

.include spice/strobe_ref.spice

* Both ranges run side by side. After wake-up (EN at 0.2 us) the code steps every 1 us,
* from 3 us on, through 32, 85, 128, 171 and 224.
.param tedge=200n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k

* CODE SEQUENCE
* 32 = 00100000, 85 = 01010101, 128 = 10000000, 171 = 10101011, 224 = 11100000
Vb0 b0_s 0 PWL(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0)
Vb1 b1_s 0 PWL(0 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0)
Vb2 b2_s 0 PWL(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Vb3 b3_s 0 PWL(0 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0)
Vb4 b4_s 0 PWL(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Vb5 b5_s 0 PWL(0 {vdd} 3u {vdd} 3.0001u 0 5u 0 5.0001u {vdd})
Vb6 b6_s 0 PWL(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
Vb7 b7_s 0 PWL(0 0 4u 0 4.0001u {vdd})
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rb4 b4_s b4 1k
Rb5 b5_s b5 1k
Rb6 b6_s b6 1k
Rb7 b7_s b7 1k

* RANGES
Rrange1 0 range1 1k
Vhigh high 0 {vdd}
Rrange2 high range2 1k

* CHANNELS
Xdut1 vdd 0 en pre range1 b0 b1 b2 b3 b4 b5 b6 b7 vth1 vbg1 vref1 strobe_ref
Xdut2 vdd 0 en pre range2 b0 b1 b2 b3 b4 b5 b6 b7 vth2 vbg2 vref2 strobe_ref

* COMPARATOR LOADS
* each reference input follows the ideal threshold, so the pair sits at its decision point
Vinn1 vinn1_s 0 PWL(0 0.05 3u 0.05 3.0001u 0.1328 4u 0.1328 4.0001u 0.2 5u 0.2 5.0001u 0.2672 6u 0.2672 6.0001u 0.35)
Vinn2 vinn2_s 0 PWL(0 0.1 3u 0.1 3.0001u 0.2656 4u 0.2656 4.0001u 0.4 5u 0.4 5.0001u 0.5344 6u 0.5344 6.0001u 0.7)
Rinn1 vinn1_s vinn1 10k
Rinn2 vinn2_s vinn2 10k
Xload1 vddc 0 vth1 vinn1 outp1 outn1 ibias1 cmp_pair
Xload2 vddc 0 vth2 vinn2 outp2 outn2 ibias2 cmp_pair
Ibias1 vddc ibias1 10u
Ibias2 vddc ibias2 10u

.control
tran 5n 7u
set filetype=ascii
write channel.raw v(vth1) v(vth2) v(vbg1) v(vref1) v(vref2)
.endc
.end
