* loop_buf: refbuf loop gain and phase margin with the DAC at code 85

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
IBN vdd ibn 6u
XMBN ibn ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
ICMP vddc ibias 10u

* CONTROL PINS
VENB enb_src 0 0
RENB enb_src enb 1k
VPRE pre_src 0 0
RPRE pre_src pre 1k
VRANGE range_src 0 {vdd*(gain-1)}
RRANGE range_src range 1k
VHI hi_src 0 {vdd}
VLO lo_src 0 0
RB0 hi_src b0 1k
RB1 lo_src b1 1k
RB2 hi_src b2 1k
RB3 lo_src b3 1k
RB4 hi_src b4 1k
RB5 lo_src b5 1k
RB6 hi_src b6 1k
RB7 lo_src b7 1k

* Source resistance of the bandgap output (R4 beside its mirror)
VIN vin_src 0 dc 0.4 ac 1
RVIN vin_src vin 55k

* BUFFER, LADDER AND COMPARATOR LOAD
X1 vdd 0 enb pre range vin vref ibn refbuf
X2 vdd 0 enb vref b0 b1 b2 b3 b4 b5 b6 b7 vth dac_r2r
VTHREF vinp 0 {0.4*gain*85/256}
X3 vddc 0 vinp vth outp outn ibias cmp_pair

.options method=gear reltol=1e-4
.save v(vin) v(x1.inn) v(vref)

.control
op
ac dec 50 10 1g

* The loop is closed inside refbuf, so the loop gain is taken from the pair's own inputs.
let loop = v(x1.inn)/(v(vin)-v(x1.inn))
let loop_db = db(loop)
let loop_ph = 180/PI*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf
let pm = 180+phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
