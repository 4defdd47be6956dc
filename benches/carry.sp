R-2R major carry with refbuf and the comparator load

.csparam vhigh = {vdd}
.csparam gainsel = {gain}

* SUPPLIES
Vdd vdd 0 {vdd}
Vssdac vssdac 0 0 ; ladder current is read on the DAC's own ground
Vddc vddc 0 {vdd}

* BANDGAP STAND-IN
Vbg vbgsrc 0 0.4
Rbg vbgsrc vbg 55k ; bandgap output impedance
Ibn vdd ibn 6u
XMibn ibn ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* CONTROL PINS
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
Xbuf vdd 0 enb pre range vbg vref ibn refbuf
Xdac vdd vssdac enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r

* COMPARATOR LOAD
Ibias vddc ibias 10u
Vinn vinn 0 0
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair

.nodeset v(vref)={0.4 * gain}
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

* OPERATING POINT PER CODE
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
  let vout[j] = v(vth)
  let vrefs[j] = v(vref)
  let iladder[j] = i(vssdac)
  let icmpn[j] = (v(xcmp.sn) - v(xcmp.tn)) / 2e3
  let icmpp[j] = (v(xcmp.tp) - v(xcmp.sp)) / 2e3
  let j = j + 1
end

* FIGURES
let lsb = (vout[3] - vout[0]) / 255
let dnl = (vout[2] - vout[1]) / lsb - 1
let rout = (vrefs[2] - vrefs[1]) / (iladder[1] - iladder[2])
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
echo "rout_ohm = $&rout"
echo "dnl_lsb = $&dnl"
.endc

.end
