model: refbuf step out of overload into the ladder at mid code

* Run by the model bench, which sets select (0 for the 0.4 V range, 1 for the 0.8 V range),
* kick (the level the start-up drives VBG to), the time of the input step (tstep), edge and pre.

Vsup vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vhigh high 0 {vdd}

* PINS
* EN at the edge and PRE for its width, each through 1 kOhm
Ven en_s 0 PWL(0 0 {edge} 0 {edge+100p} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {edge} 0 {edge+100p} {vdd} {edge+pre} {vdd} {edge+pre+100p} 0)
Rpre pre_s pre 1k
Vrange range_s 0 {select*vdd}
Rrange range_s range 1k
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k
Rb4 0 b4 1k
Rb5 0 b5 1k
Rb6 0 b6 1k
Rb7 high b7 1k

* ENABLE INVERTER
* as in strobe_ref
XMenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

Xbg vdd 0 en pre vbg ibn bandgap
Xcvbg vbg 0 cap_cmim w=8u l=8u m=1

* INPUT STEP
* the input sits at the start-up's level, then steps to VBG through a copy of R4
Vhold hold 0 PWL(0 1 {tstep} 1 {tstep+1n} 0)
Bin vin_s 0 V = v(vbg) + v(hold) * ({kick} - v(vbg))
XR4a vin_s r4a 0 rppd w=0.5u l=40u m=1 b=0
XR4b r4a r4b 0 rppd w=0.5u l=40u m=1 b=0
XR4c r4b vin 0 rppd w=0.5u l=37u m=1 b=0

Xbuf vdd 0 enb range vin vref ibn fb fb refbuf
Xdac vdd vss_dac enb vref_dac b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vin vin 0 15f
Cw_ibn ibn 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f
* VREF route and the ladder's own VSS return, as in strobe_ref
Rw_vref vref vref_dac 6.6
Cw_vref vref_dac 0 30f
Rw_vss vss_dac 0 5.9
Cw_vss vss_dac 0 40f

* COMPARATOR LOAD
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 {0.2*(select+1)}
Rinn vinn_s vinn 10k

.control
tran 0.5n 3u
set filetype=ascii
write buffer.raw v(vin) v(vref) v(vth)
.endc
.end
