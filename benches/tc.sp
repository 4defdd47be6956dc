strobe-ref temperature coefficient of the 0.8 V output

.include spice/strobe_ref.spice

* Each temperature gets its own wake-up transient. A .dc sweep of temp was tried first and gave
* path-dependent values (0.6% apart at one temperature for 5 C and 25 C steps), so it is not used.

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ven en_s 0 PWL(0 0 100n 0 100.1n {vdd})
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
Rpre pre_s pre 1k
Vhigh high 0 {vdd}
Rrange high range 1k

* MID CODE
Rb7 high b7 1k
Rb6 0 b6 1k
Rb5 0 b5 1k
Rb4 0 b4 1k
Rb3 0 b3 1k
Rb2 0 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 0.4
Rinn vinn_s vinn 10k

.control
setplot const
let temps = vector(15)
let vrefs = vector(15)
let vbgs = vector(15)
let cascode = vector(15)
let vbe1 = vector(15)
let vbe2 = vector(15)
let k = 0

* TEMPERATURE POINTS
* The 2.5 to 3 us window starts 1.4 us after the slowest wake. At slow it read VREF within 1.6 uV
* of a 3.5 to 4 us window at every temperature, and the box figure 0.01 ppm/C lower.
foreach t -40 -30 -20 -10 0 10 20 25 30 40 50 60 70 80 85
  option temp=$t
  tran 20n 3u
  meas tran vref_t avg v(vref) from=2.5u to=3u
  meas tran vbg_t avg v(vbg) from=2.5u to=3u
  let gap = v(xdut.xbandgap.xcore_d3) - v(xdut.xbandgap.va)
  meas tran gap_t avg gap from=2.5u to=3u
  meas tran vbe1_t avg v(xdut.xbandgap.va) from=2.5u to=3u
  meas tran vbe2_t avg v(xdut.xbandgap.xcore_ve2) from=2.5u to=3u
  let const.temps[const.k] = $t
  let const.vrefs[const.k] = vref_t
  let const.vbgs[const.k] = vbg_t
  let const.cascode[const.k] = gap_t
  let const.vbe1[const.k] = vbe1_t
  let const.vbe2[const.k] = vbe2_t
  let const.k = const.k + 1
  destroy
end

* R4 LEG DRAIN AGAINST VA
let cold_mv = const.cascode[0] * 1e3
let hot_mv = const.cascode[length(const.cascode) - 1] * 1e3
echo "r4_drain_minus_va_cold_mv = $&cold_mv"
echo "r4_drain_minus_va_hot_mv = $&hot_mv"

* SWEEP FOR THE POST SCRIPT AND THE DATASHEET
* VBE of Q1 and of a Q2 unit go with it, and tc_post.tcl prints them at 25 and 85 C. The model
* card states 0.65 to 0.96 V as its valid VBE range, and its Gummel fit starts at 0.3 V.
setplot new
let temp = const.temps
let vref = const.vrefs
let vbg = const.vbgs
let vbe_q1 = const.vbe1
let vbe_q2 = const.vbe2
settype voltage vref vbg vbe_q1 vbe_q2
setscale temp
set filetype=ascii
write tc.raw vref vbg vbe_q1 vbe_q2
.endc
.end
