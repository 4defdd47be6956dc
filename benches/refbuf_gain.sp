refbuf alone: VREF against gain times VBG, the real bandgap in front and the ladder's heaviest load

.include spice/bandgap.spice

.param tedge=200n

* SUPPLY, ENABLE AND PRECHARGE
* The channel wakes from sleep with a 0.5 us precharge, as in the wake bench.
Vdd vdd 0 {vdd}
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd})
Ren en_s en 1k
Venb enb_s 0 PWL(0 {vdd} {tedge} {vdd} {tedge+100p} 0)
Renb enb_s enb 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k
Vrange range_s 0 {(gain - 1) * vdd}
Rrange range_s range 1k
Vgain gain_n 0 {gain} ; the gain as a node for the control section

* BANDGAP AND BUFFER
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuffer vdd 0 enb range vbg vref ibn fb fb refbuf
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f

* LADDER LOAD
* At code 85 the ladder takes VREF/40k from VREF, its heaviest load, and about 1 pF.
Rladder vref 0 40k
Cladder vref 0 1p

.control
tran 2n 6u
meas tran vbg_v avg v(vbg) from=5u to=6u
meas tran vref_v avg v(vref) from=5u to=6u
meas tran gain avg v(gain_n) from=5u to=6u
let error = (vref_v / (gain * vbg_v) - 1) * 100
echo "gain_error_pct = $&error"
set filetype=ascii
write refbuf_gain.raw v(en) v(vbg) v(vref)
.endc
.end
