model: bandgap wake-up from sleep and VBG against temperature and supply

* Run by the model bench, which sets edge and pre.

* SUPPLY, ENABLE AND PRECHARGE
* EN and PRE follow the supply source, so that one alter moves all three.
Vsup vdd 0 {vdd}
Vstep step 0 PWL(0 0 {edge} 0 {edge+100p} 1)
Vpstep pstep 0 PWL(0 0 {edge} 0 {edge+100p} 1 {edge+pre} 1 {edge+pre+100p} 0)
Ben en_s 0 V = v(vdd) * v(step)
Ren en_s en 1k
Bpre pre_s 0 V = v(vdd) * v(pstep)
Rpre pre_s pre 1k

Xbg vdd 0 en pre vbg ibn bandgap

* NEXT STAGE
* as in the bandgap's settling bench: 100 fF for the buffer's bootstrapped pair and route,
* and a copy of the buffer's bias mirror on IBN
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1
XMnb nb ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMpb nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1

.control
tran 0.5n 2.5u
set filetype=ascii
write core.raw v(en) v(vbg)
destroy all

* VBG POINTS
foreach t -40 25 85
  option temp=$t
  foreach v 1.08 1.32
    alter vsup dc=$v
    tran 2n 2u
    meas tran vbg_point avg v(vbg) from=1.7u to=2u
    echo "vbg_at $t $v $&vbg_point"
    unlet vbg_point
    destroy all
  end
end
.endc
.end
