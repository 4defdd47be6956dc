R-2R ladder alone: bit weights against 2^k LSB, driven by the bandgap and refbuf

.include spice/bandgap.spice
.include spice/dac_r2r.spice

* The channel wakes at code 0. From 3 us each bit is set alone for 0.6 us, B0 first, and code
* 255 follows. Each code is read over the last 0.2 us of its step.
.param tedge=100p
.param tstep=600n

* SUPPLIES
Vdd vdd 0 {vdd}

* CONTROL PINS
Ven ensrc 0 PWL(0 0 100n 0 100.1n {vdd})
Ren ensrc en 1k
Venb enbsrc 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Renb enbsrc enb 1k
Vpre presrc 0 PWL(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
Rpre presrc pre 1k
Vrange rangesrc 0 {(gain - 1) * vdd}
Rrange rangesrc range 1k

* CODE PINS
* bit k is high from 3 us + k steps for one step, and again from 3 us + 8 steps to the end
.param t0=3u
Vb0 b0src 0 PWL(0 0 {t0} 0 {t0+tedge} {vdd} {t0+tstep} {vdd} {t0+tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb1 b1src 0 PWL(0 0 {t0+1*tstep} 0 {t0+1*tstep+tedge} {vdd} {t0+2*tstep} {vdd} {t0+2*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb2 b2src 0 PWL(0 0 {t0+2*tstep} 0 {t0+2*tstep+tedge} {vdd} {t0+3*tstep} {vdd} {t0+3*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb3 b3src 0 PWL(0 0 {t0+3*tstep} 0 {t0+3*tstep+tedge} {vdd} {t0+4*tstep} {vdd} {t0+4*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb4 b4src 0 PWL(0 0 {t0+4*tstep} 0 {t0+4*tstep+tedge} {vdd} {t0+5*tstep} {vdd} {t0+5*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb5 b5src 0 PWL(0 0 {t0+5*tstep} 0 {t0+5*tstep+tedge} {vdd} {t0+6*tstep} {vdd} {t0+6*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb6 b6src 0 PWL(0 0 {t0+6*tstep} 0 {t0+6*tstep+tedge} {vdd} {t0+7*tstep} {vdd} {t0+7*tstep+tedge} 0 {t0+8*tstep} 0 {t0+8*tstep+tedge} {vdd})
Vb7 b7src 0 PWL(0 0 {t0+7*tstep} 0 {t0+7*tstep+tedge} {vdd})
Rb0 b0src b0 1k
Rb1 b1src b1 1k
Rb2 b2src b2 1k
Rb3 b3src b3 1k
Rb4 b4src b4 1k
Rb5 b5src b5 1k
Rb6 b6src b6 1k
Rb7 b7src b7 1k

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
Rw_vref vref vref_dac 6.6
Cw_vref vref_dac 0 30f
Rw_vss vss_dac 0 5.9
Cw_vss vss_dac 0 40f

* OUTPUT LOAD
* The comparator pair is not drawn, so its gates are a capacitor here. The figures are static
* and do not depend on it; the channel's benches load VTH with the pair itself.
Cload vth 0 50f

.options method=gear reltol=1e-4

.control
tran 5n 9u

* SETTLED VALUES
* code 0, bits 0 to 7 alone, code 255
let vout = vector(10)
let vbgs = vector(10)
let j = 0
while j < 10
  let stop = 3u + j * 600n
  let start = stop - 0.2u
  meas tran vth_j avg v(vth) from=$&start to=$&stop
  meas tran vbg_j avg v(vbg) from=$&start to=$&stop
  let vout[j] = vth_j
  let vbgs[j] = vbg_j
  let j = j + 1
end

* AWAKE AT EVERY CODE
let vbg_low = vecmin(vbgs)
let vbg_high = vecmax(vbgs)
echo "vbg_min_v = $&vbg_low"
echo "vbg_max_v = $&vbg_high"
set awake = 0
if vbg_low > 0.36
  if vbg_high < 0.44
    set awake = 1
  end
end

* WEIGHTS
* Each bit's step over code 0, in LSB of the 0-to-255 span, against 2^k. The worst is the
* largest magnitude, printed with its sign. A value that is not a number makes the worst 1e6.
let lsb = (vout[9] - vout[0]) / 255
if lsb <= 0
  set awake = 0
end
if $awake = 1
  let worst = 0
  let k = 0
  while k < 8
    let error = (vout[k + 1] - vout[0]) / lsb - 2 ^ k
    echo "error_bit$&k = $&error"
    if abs(error) < 1e6
      if abs(error) > abs(worst)
        let worst = error
      end
    else
      let worst = 1e6
    end
    let k = k + 1
  end
  let lsb_uv = lsb * 1e6
  echo "lsb_uv = $&lsb_uv"
  echo "weight_error_lsb = $&worst"
else
  echo "a code point is not the awake state, no figure"
end
.endc

.end
