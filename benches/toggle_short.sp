bandgap woken twice with a 200 ns sleep between, with precharge

.include spice/bandgap.spice

.param te=100p
.param tp=500n
Vdd vdd 0 {vdd}
Ven en_s 0 PWL(0 0 200n 0 {200n+te} {vdd} 3.2u {vdd} {3.2u+te} 0 3.4u 0 {3.4u+te} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 200n 0 {200n+te} {vdd} {200n+tp} {vdd} {200n+tp+te} 0
+ 3.4u 0 {3.4u+te} {vdd} {3.4u+tp} {vdd} {3.4u+tp+te} 0)
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the settle bench
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 1n 6.4u
set filetype=ascii
write toggle_short.raw v(en) v(vbg)
.endc
.end
