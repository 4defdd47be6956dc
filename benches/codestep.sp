strobe-ref code and range steps while awake, one channel in the range of the gain parameter

.include spice/strobe_ref.spice

* The channel wakes at code 0 (EN at 0.2 us) and is stepped from 2 us on, one edge per window:
* code 0 to 255, 255 to 0, 0 to 127 and 127 to 128 (every bit switches), 0.6 us apart, then
* RANGE to the other range at code 128 at 4.4 us. The range step's window runs to the end at 7.4 us.
.param vrange={vdd*(gain-1)}
.param vother={vdd*(2-gain)}
.param vfs={0.4*gain}
.param vfs_other={0.4*(3-gain)}
.param tedge=100p
.param ten=200n
.param tfirst=2u
.param tcode=600n
.param t1={tfirst}
.param t2={tfirst+tcode}
.param t3={tfirst+2*tcode}
.param t4={tfirst+3*tcode}
.param t5={tfirst+4*tcode}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd} {ten+500n} {vdd} {ten+500n+tedge} 0)
Rpre pre_s pre 1k

* CODE PINS
* B0 to B6 share one source, B7 has its own
Vlsbs lsbs_s 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t4} {vdd} {t4+tedge} 0)
Vmsb msb_s 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t4} 0 {t4+tedge} {vdd})
Rb0 lsbs_s b0 1k
Rb1 lsbs_s b1 1k
Rb2 lsbs_s b2 1k
Rb3 lsbs_s b3 1k
Rb4 lsbs_s b4 1k
Rb5 lsbs_s b5 1k
Rb6 lsbs_s b6 1k
Rb7 msb_s b7 1k

* RANGE
Vrange range_s 0 PWL(0 {vrange} {t5} {vrange} {t5+tedge} {vother})
Rrange range_s range 1k

* CHANNEL
Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref

* COMPARATOR LOAD
* the reference input follows the ideal threshold of each code and range
Ibias vddc ibias 10u
Vinn vinn_s 0 PWL(0 0 {t1} 0 {t1+tedge} {vfs*255/256} {t2} {vfs*255/256} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vfs*127/256} {t4} {vfs*127/256} {t4+tedge} {vfs*128/256}
+ {t5} {vfs*128/256} {t5+tedge} {vfs_other*128/256})
Rinn vinn_s vinn 10k
Xload vddc 0 vth vinn outp outn ibias cmp_pair

.save v(en) v(range) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vth) v(vref) v(vbg)

.control
* A 2 ns step limit gave every settling time within 0.5 ns and every excursion within 0.5 mV of
* a 1 ns limit at typical.
tran 2n 7.4u 0 2n
set filetype=ascii
write codestep.raw v(en) v(range) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vth) v(vref) v(vbg)
.endc
.end
