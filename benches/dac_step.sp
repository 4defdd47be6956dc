R-2R full-scale code steps, charge drawn from VREF, with the bandgap, refbuf and the comparator load

.include spice/bandgap.spice
.include spice/dac_r2r.spice

* Code 255 is set before enable. The code falls to 0 at 2 us and returns to 255 at 3 us, the
* edges that the measurements below are taken from.
.param tedge=100p
.param ten=200n
.param vfs={0.4*gain}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd} {ten+500n} {vdd} {ten+500n+tedge} 0)
Rpre pre_s pre 1k
Vrange range_s 0 {(gain - 1) * vdd}
Rrange range_s range 1k

* ENABLE INVERTER
* as in strobe_ref
XMenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* CODE PINS
Vcode code_s 0 PWL(0 {vdd} 2u {vdd} {2u+tedge} 0 3u 0 {3u+tedge} {vdd})
Rb0 code_s b0 1k
Rb1 code_s b1 1k
Rb2 code_s b2 1k
Rb3 code_s b3 1k
Rb4 code_s b4 1k
Rb5 code_s b5 1k
Rb6 code_s b6 1k
Rb7 code_s b7 1k

* CHANNEL
* Vladder carries the ladder's own VREF current, so refbuf's divider is not counted.
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuf vdd 0 enb range vbg vref ibn fb fb refbuf
Vladder vref vref_w 0
Xdac vdd vss_dac enb vref_dac b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f
* VREF route and the ladder's own VSS return, as in strobe_ref
Rw_vref vref_w vref_dac 6.6
Cw_vref vref_dac 0 30f
Rw_vss vss_dac 0 5.9
Cw_vss vss_dac 0 40f

* COMPARATOR LOAD
* the reference input follows the ideal threshold of each code
Ibias vddc ibias 10u
Vinn vinn_s 0 PWL(0 {vfs*255/256} 2u {vfs*255/256} {2u+tedge} 0 3u 0 {3u+tedge} {vfs*255/256})
Rinn vinn_s vinn 10k
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair

.save v(vref) v(vth) v(vbg) v(b7) i(Vladder)
.options method=gear reltol=1e-4

.control
* A 1 ns step limit gave the charges within 0.3% and the dips within 0.4 mV of a 50 ps limit.
tran 1n 4u 0 1n

* CHARGE AND DIP
* The charge of a step is the integral of the ladder's VREF current less its final value (the mean
* over the last 200 ns of the code), over the 500 ns after the code edge, so the change in steady
* current between the two codes is not counted. The dip is VREF's mean over the 200 ns before the
* edge less its minimum in the same 500 ns.
meas tran ifinal_fall avg i(Vladder) from=2.8u to=3u
meas tran qraw_fall integ i(Vladder) from=2u to=2.5u
meas tran vbefore_fall avg v(vref) from=1.8u to=2u
meas tran vmin_fall min v(vref) from=2u to=2.5u
meas tran ipeak_fall max i(Vladder) from=2u to=2.5u
meas tran vbg_fall avg v(vbg) from=1.8u to=2u

meas tran ifinal_rise avg i(Vladder) from=3.8u to=4u
meas tran qraw_rise integ i(Vladder) from=3u to=3.5u
meas tran vbefore_rise avg v(vref) from=2.8u to=3u
meas tran vmin_rise min v(vref) from=3u to=3.5u
meas tran ipeak_rise max i(Vladder) from=3u to=3.5u
meas tran vbg_rise avg v(vbg) from=2.8u to=3u

* AWAKE BEFORE EACH STEP
let vbg_low = min(vbg_fall, vbg_rise)
let vbg_high = max(vbg_fall, vbg_rise)
set awake = 0
if vbg_low > 0.36
  if vbg_high < 0.44
    set awake = 1
  end
end
echo "vbg_min_v = $&vbg_low"
echo "vbg_max_v = $&vbg_high"

* FIGURES
let i255_ua = ifinal_rise * 1e6
let i0_ua = ifinal_fall * 1e6
echo "iladder_255_ua = $&i255_ua"
echo "iladder_0_ua = $&i0_ua"
if $awake = 1
  let q_fall = (qraw_fall - ifinal_fall * 500n) * 1e12
  let q_rise = (qraw_rise - ifinal_rise * 500n) * 1e12
  let dip_fall = (vbefore_fall - vmin_fall) * 1e3
  let dip_rise = (vbefore_rise - vmin_rise) * 1e3
  let peak_fall = ipeak_fall * 1e6
  let peak_rise = ipeak_rise * 1e6
  echo "q_fall_pc = $&q_fall"
  echo "q_rise_pc = $&q_rise"
  echo "dip_fall_mv = $&dip_fall"
  echo "dip_rise_mv = $&dip_rise"
  echo "ipeak_fall_ua = $&peak_fall"
  echo "ipeak_rise_ua = $&peak_rise"
else
  echo "the channel is not awake before a step, no figure"
end

set filetype=ascii
write dac_step.raw v(vref) v(vth) v(b7) i(Vladder)
.endc

.end
