bandgap restart after a supply dip to 0.6 V for 1 us with enable held high

.include spice/bandgap.spice

* SUPPLY DIP
* EN follows VDD, as it does from a sequencer on the same supply. The core wakes with a 0.5 us
* precharge, and VDD falls to 0.6 V at 4 us for 1 us, with 100 ns edges.
.param tdip=4u
.param tlow=1u
.param tedge=100n
.param tback={tdip+tedge+tlow+tedge}
Vdd vdd 0 PWL(0 {vdd} {tdip} {vdd} {tdip+tedge} 0.6 {tdip+tedge+tlow} 0.6 {tback} {vdd})
Ven en_s 0 PWL(0 0 200n 0 200.1n 1)
Ben en_v 0 V=v(en_s)*v(vdd)
Ren en_v en 1k
Vpre pre_s 0 PWL(0 0 200n 0 200.1n {vdd} 700n {vdd} 700.1n 0)
Rpre pre_s pre 1k

* The marker steps when VDD is back at its full value, so the settling time counts from there.
Vback back 0 PWL(0 0 {tback} 0 {tback+100p} 1)

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the settle bench
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 1n 9.2u
meas tran vbg_dip min v(vbg) from=4.5u to=5.1u
echo "vbg_dip_v = $&vbg_dip"
set filetype=ascii
write dip.raw v(back) v(vbg) v(vdd) v(xbg.gate) v(xbg.va)
.endc
.end
