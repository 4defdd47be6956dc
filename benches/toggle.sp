bandgap woken four times in one run, after sleeps of 20 ns, 200 ns and 1 us, with and without precharge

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
Vpre pre_s 0 PWL(0 0 {t1} 0 {t1+te} {vdd} {t1+tp} {vdd} {t1+tp+te} 0
+ {t2} 0 {t2+te} {vdd} {t2+tp} {vdd} {t2+tp+te} 0 {t3} 0 {t3+te} {vdd} {t3+tp} {vdd} {t3+tp+te} 0
+ {t4} 0 {t4+te} {vdd} {t4+tp} {vdd} {t4+tp+te} 0)
Rpre pre_s pre 1k
Rnopre 0 nopre 1k

* WITH AND WITHOUT PRECHARGE
Xpre vdd 0 en pre vbg_pre ibn_pre bandgap
Xnopre vdd 0 en nopre vbg_nopre ibn_nopre bandgap

* NEXT STAGE
* as in the settle bench: refbuf's input and its bias mirror on IBN
Xcpre vbg_pre 0 cap_cmim w=8u l=8u m=1
XMnbpre nbpre ibn_pre 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpbpre nbpre nbpre vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
Xcnopre vbg_nopre 0 cap_cmim w=8u l=8u m=1
XMnbnopre nbnopre ibn_nopre 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpbnopre nbnopre nbnopre vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 1n 13.42u
set filetype=ascii
write toggle.raw v(en) v(vbg_pre) v(vbg_nopre)
.endc
.end
