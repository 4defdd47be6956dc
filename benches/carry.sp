R-2R major carry with the bandgap, refbuf and the comparator load

.include spice/bandgap.spice

.csparam vhigh = {vdd}
.csparam gainsel = {gain}

* SUPPLIES
Vdd vdd 0 {vdd}
Vssdac vssdac 0 0 ; ladder current is read on the DAC's own ground
Vddc vddc 0 {vdd}

* CONTROL PINS
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Venb enbsrc 0 0
Renb enbsrc enb 1k
Vpre presrc 0 0
Rpre presrc pre 1k
Vrange rangesrc 0 {(gain - 1) * vdd}
Rrange rangesrc range 1k

* CODE PINS
Vb0 b0src 0 0
Rb0 b0src b0 1k
Vb1 b1src 0 0
Rb1 b1src b1 1k
Vb2 b2src 0 0
Rb2 b2src b2 1k
Vb3 b3src 0 0
Rb3 b3src b3 1k
Vb4 b4src 0 0
Rb4 b4src b4 1k
Vb5 b5src 0 0
Rb5 b5src b5 1k
Vb6 b6src 0 0
Rb6 b6src b6 1k
Vb7 b7src 0 0
Rb7 b7src b7 1k

* CHANNEL
Xbandgap vdd 0 en pre vbg ibn bandgap
Xbuf vdd 0 enb range vbg vref ibn fb fb refbuf
Xdac vdd vssdac enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* WIRE ESTIMATES
* as in strobe_ref
Cw_vbg vbg 0 15f
Cw_ibn ibn 0 30f
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Cw_enb enb 0 20f

* COMPARATOR LOAD
Ibias vddc ibias 10u
Vinn vinn 0 0
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair

.options method=gear reltol=1e-4

.control
let codes = vector(4)
let codes[1] = 127
let codes[2] = 128
let codes[3] = 255
let vout = vector(4)
let vrefs = vector(4)
let iladder = vector(4)
let icmpn = vector(4)
let icmpp = vector(4)
let vbgs = vector(4)

* OPERATING POINT PER CODE
* Each operating point comes from a transient with a 50 us supply ramp, because the bandgap
* also has a zero-current solution, and every point is checked to be awake below. A 10 us
* ramp left the bandgap off at fs, 1.08 V, -40 C, although the start-up bench starts it
* from a 1 us ramp there, so the shorter transient is not used.
optran 1 0 0 10n 60u 50u
let j = 0
while j < 4
  let code = codes[j]
  let k = 0
  while k < 8
    let level = vhigh * (floor(code / 2^k) - 2 * floor(code / 2^(k + 1)))
    alter vb{$&k} dc = $&level
    let k = k + 1
  end
  let vexpect = 0.4 * gainsel * code / 256
  alter vinn dc = $&vexpect
  op
  let vbgs[j] = v(vbg)
  let vout[j] = v(vth)
  let vrefs[j] = v(vref)
  let iladder[j] = i(vssdac)
  let icmpn[j] = (v(xcmp.sn) - v(xcmp.tn)) / 2e3
  let icmpp[j] = (v(xcmp.tp) - v(xcmp.sp)) / 2e3
  let j = j + 1
end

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
let icmp_n_ua = icmpn[2] * 1e6
let icmp_p_ua = icmpp[2] * 1e6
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
  echo "an operating point is not the awake state, no figure"
end
.endc

.end
