bandgap woken four times in one run, after sleeps of 20 ns, 200 ns and 1 us, with or without precharge

.include spice/bandgap.spice

* EN SEQUENCE
* Each wake lasts 3 us, so the run ends at 13.42 us. The first wake starts from the sleep
* operating point, the others follow sleeps of 20 ns, 200 ns and 1 us.
.param tw=3u
.param t1=200n
.param t2={t1+tw+20n}
.param t3={t2+tw+200n}
.param t4={t3+tw+1u}
.param te=100p
.param tp=500n

Vdd vdd 0 {vdd}
Ven en_s 0 PWL(0 0 {t1} 0 {t1+te} {vdd} {t2-20n} {vdd} {t2-20n+te} 0 {t2} 0 {t2+te} {vdd}
+ {t3-200n} {vdd} {t3-200n+te} 0 {t3} 0 {t3+te} {vdd} {t4-1u} {vdd} {t4-1u+te} 0 {t4} 0 {t4+te} {vdd})
Ren en_s en 1k
* PRECHARGE
* The row parameter precharge is 1 for a 0.5 us pulse at every wake, 0 for none.
.param vpre={vdd*precharge}
Vpre pre_s 0 PWL(0 0 {t1} 0 {t1+te} {vpre} {t1+tp} {vpre} {t1+tp+te} 0
+ {t2} 0 {t2+te} {vpre} {t2+tp} {vpre} {t2+tp+te} 0 {t3} 0 {t3+te} {vpre} {t3+tp} {vpre} {t3+tp+te} 0
+ {t4} 0 {t4+te} {vpre} {t4+tp} {vpre} {t4+tp+te} 0)
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the settle bench: refbuf's input and its bias mirror on IBN
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 1n 13.42u
set filetype=ascii
write toggle.raw v(en) v(vbg)
.endc
.end
