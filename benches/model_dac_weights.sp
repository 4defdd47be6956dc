model: dac_r2r bit weights from operating points in both ranges

* VREF comes from an ideal source behind 50 Ohm, because refbuf's closed-loop output
* resistance is below that. Each bit is set alone, once with VREF at 0.4 V and once at 0.8 V.
.csparam supply={vdd}

Vsup vdd 0 {vdd}
Vddc vddc 0 {vdd}
Venb enb_s 0 0
Renb enb_s enb 1k
Vsrc vref_s 0 0.4
Rsrc vref_s vref 50
Vb0 b0_s 0 0
Rb0 b0_s b0 1k
Vb1 b1_s 0 0
Rb1 b1_s b1 1k
Vb2 b2_s 0 0
Rb2 b2_s b2 1k
Vb3 b3_s 0 0
Rb3 b3_s b3 1k
Vb4 b4_s 0 0
Rb4 b4_s b4 1k
Vb5 b5_s 0 0
Rb5 b5_s b5 1k
Vb6 b6_s 0 0
Rb6 b6_s b6 1k
Vb7 b7_s 0 0
Rb7 b7_s b7 1k

Xdac vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r
Cw_vref vref 0 30f
Cw_vth vth 0 20f
Xcmp vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn 0 0.2

.control
* WEIGHTS
* Every figure is kept in a vector and printed after the last op. ngspice writes its notes (gmin
* stepping) unbuffered to stderr, and one printed between two ops landed inside a dac_bit line.
let zero_out = vector(2)
let zero_ref = vector(2)
let zero_done = vector(2) * 0
let bit_out = vector(16)
let bit_ref = vector(16)
let bit_done = vector(16) * 0
foreach r 0 1
  if $r = 0
    alter vsrc dc=0.4
  else
    alter vsrc dc=0.8
  end
  op
  let zero_out[$r] = v(vth)
  let zero_ref[$r] = v(vref)
  let zero_done[$r] = 1
  destroy all
  foreach k 0 1 2 3 4 5 6 7
    alter vb$k dc=$&supply
    op
    let slot = $r * 8 + $k
    let bit_out[slot] = v(vth)
    let bit_ref[slot] = v(vref)
    let bit_done[slot] = 1
    destroy all
    alter vb$k dc=0
  end
end

* RESULTS
* A figure that no op set is printed as a word, which the bench refuses.
foreach r 0 1
  let out = zero_out[$r]
  let ref = zero_ref[$r]
  let done = zero_done[$r]
  if done = 1
    echo "dac_zero $r $&out $&ref"
  else
    echo "dac_zero $r unmeasured"
  end
  foreach k 0 1 2 3 4 5 6 7
    let slot = $r * 8 + $k
    let out = bit_out[slot]
    let ref = bit_ref[slot]
    let done = bit_done[slot]
    if done = 1
      echo "dac_bit $r $k $&out $&ref"
    else
      echo "dac_bit $r $k unmeasured"
    end
  end
end
.endc
.end
