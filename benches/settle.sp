bandgap settling from enable, with the buffer's input as its load

.include spice/bandgap.spice

.param tedge=200n

* SUPPLY, ENABLE AND PRECHARGE
Vdd vdd 0 {vdd}
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* refbuf's input pair is bootstrapped by its tail, so VBG sees a fraction of its gate
* capacitance. A 100 fF MIM unit stands for that and the route. IBN drives the gate of
* refbuf's bias mirror, copied here with its diode load.
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
tran 1n 4u
set filetype=ascii
write settle.raw v(en) v(vbg)
.endc
.end
