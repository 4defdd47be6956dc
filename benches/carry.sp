R-2R major carry with the bandgap, refbuf and the comparator load

.include spice/bandgap.spice
.include spice/dac_r2r.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vssdac vssdac 0 0 ; ladder current is read on the DAC's own ground
Vddc vddc 0 {vdd}

* CONTROL PINS
* The channel wakes from its sleep operating point with a 0.5 us precharge, as in the wake bench.
Ven ensrc 0 PWL(0 0 100n 0 100.1n {vdd})
Ren ensrc en 1k
Venb enbsrc 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Renb enbsrc enb 1k
Vpre presrc 0 PWL(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
Rpre presrc pre 1k
Vrange rangesrc 0 {(gain - 1) * vdd}
Rrange rangesrc range 1k

* CODE PINS
* code 0 until 3 us, then 127, 128 and 255 for 1.5 us each
.param tedge=100p
Vlow lowsrc 0 PWL(0 0 3u 0 {3u+tedge} {vdd} 4.5u {vdd} {4.5u+tedge} 0 6u 0 {6u+tedge} {vdd})
Vmsb msbsrc 0 PWL(0 0 4.5u 0 {4.5u+tedge} {vdd})
Rb0 lowsrc b0 1k
Rb1 lowsrc b1 1k
Rb2 lowsrc b2 1k
Rb3 lowsrc b3 1k
Rb4 lowsrc b4 1k
Rb5 lowsrc b5 1k
Rb6 lowsrc b6 1k
Rb7 msbsrc b7 1k

* CHANNEL
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuf vdd 0 enb range vbg vref ibn fb fb refbuf
Xdac vdd vss_dac enb vref_dac b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f
* VREF route and the ladder's own VSS return, as in strobe_ref
Rw_vref vref vref_dac 6.6
Cw_vref vref_dac 0 30f
Rw_vss vss_dac vssdac 5.9
Cw_vss vss_dac vssdac 40f

* COMPARATOR LOAD
* the reference input follows the ideal threshold of each code, so the pair sits at its decision point
Ibias vddc ibias 10u
Vinn vinnsrc 0 PWL(0 0 3u 0 {3u+tedge} {0.4*gain*127/256} 4.5u {0.4*gain*127/256}
+ {4.5u+tedge} {0.4*gain*128/256} 6u {0.4*gain*128/256} {6u+tedge} {0.4*gain*255/256})
Rinn vinnsrc vinn 10k
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair

.options method=gear reltol=1e-4

.control
tran 5n 7.5u

* SETTLED VALUES
* the last 0.4 us of each code
let stops = vector(4)
let stops[0] = 3u
let stops[1] = 4.5u
let stops[2] = 6u
let stops[3] = 7.5u
let vout = vector(4)
let vrefs = vector(4)
let iladder = vector(4)
let vbgs = vector(4)
let j = 0
while j < 4
  let stop = stops[j]
  let start = stop - 0.4u
  meas tran vth_j avg v(vth) from=$&start to=$&stop
  meas tran vref_j avg v(vref) from=$&start to=$&stop
  meas tran ilad_j avg i(vssdac) from=$&start to=$&stop
  meas tran vbg_j avg v(vbg) from=$&start to=$&stop
  let vout[j] = vth_j
  let vrefs[j] = vref_j
  let iladder[j] = ilad_j
  let vbgs[j] = vbg_j
  let j = j + 1
end
meas tran icmpn_j avg v(xcmp.sn) from=5.6u to=6u
meas tran icmpt_j avg v(xcmp.tn) from=5.6u to=6u
meas tran icmpp_j avg v(xcmp.tp) from=5.6u to=6u
meas tran icmps_j avg v(xcmp.sp) from=5.6u to=6u

* AWAKE AT EVERY CODE
let vbg_low = vecmin(vbgs)
let vbg_high = vecmax(vbgs)
set awake = 0
if vbg_low > 0.36
  if vbg_high < 0.44
    set awake = 1
  end
end
echo "vbg_min_v = $&vbg_low"
echo "vbg_max_v = $&vbg_high"

* FIGURES
let lsb = (vout[3] - vout[0]) / 255
let lsb_uv = lsb * 1e6
let vref_mv = vrefs[2] * 1e3
let iladder_127 = iladder[1] * 1e6
let iladder_128 = iladder[2] * 1e6
let icmp_n_ua = (icmpn_j - icmpt_j) / 2e3 * 1e6
let icmp_p_ua = (icmpp_j - icmps_j) / 2e3 * 1e6
echo "lsb_uv = $&lsb_uv"
echo "vref_mv = $&vref_mv"
echo "iladder_127_ua = $&iladder_127"
echo "iladder_128_ua = $&iladder_128"
echo "icmp_n_ua = $&icmp_n_ua"
echo "icmp_p_ua = $&icmp_p_ua"
if $awake = 1
  let dnl = (vout[2] - vout[1]) / lsb - 1
  let rout = (vrefs[2] - vrefs[1]) / (iladder[1] - iladder[2])
  echo "rout_ohm = $&rout"
  echo "dnl_lsb = $&dnl"
else
  echo "a code point is not the awake state, no figure"
end
.endc

.end
