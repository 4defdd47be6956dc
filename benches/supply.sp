strobe-ref supply current, active at code 85 in the 0.8 V range and powered down

.include spice/strobe_ref.spice

.param tedge=200n
.param toff=6u

* SUPPLIES
* Vdd feeds strobe_ref alone; the comparator load has its own VDDC, so its current is not counted.
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* ENABLE AND PRECHARGE
Ven en_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {toff} {vdd} {toff+100p} 0)
Ren en_s en 1k
Vpre pre_s 0 PWL(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+500n} {vdd} {tedge+500.1n} 0)
Rpre pre_s pre 1k

* CODE 85 (01010101), 0.8 V RANGE
Vhigh high 0 {vdd}
Rrange high range 1k
Rb7 0 b7 1k
Rb6 high b6 1k
Rb5 0 b5 1k
Rb4 high b4 1k
Rb3 0 b3 1k
Rb2 high b2 1k
Rb1 0 b1 1k
Rb0 high b0 1k

Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u
Vinn vinn_s 0 {0.8*85/256}
Rinn vinn_s vinn 10k

* SPLIT OF THE ACTIVE CURRENT
* A second channel of the same blocks, each on its own supply, shares the pins. refbuf's share
* includes the ladder's reference current, which Vladder reads, and the sum of the shares is
* printed to be checked against i_active.
Vdd_bg vdd_bg 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_inv vdd_inv 0 {vdd}
XMenp2 enb2 en vdd_inv vdd_inv sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMenn2 enb2 en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xbandgap2 vdd_bg 0 en pre vbg2 ibn2 bandgap
Xbuffer2 vdd_buf 0 enb2 range vbg2 vref2 ibn2 bfb2 bfb2 refbuf
Vladder vref2 vref2_dac 0
Xdac2 vdd_dac 0 enb2 vref2_dac b0 b1 b2 b3 b4 b5 b6 b7 vth2 dac_r2r
Cw_vbg2 vbg2 0 15f
Cw_ibn2 ibn2 0 30f
Cw_vref2 vref2 0 30f
Cw_vth2 vth2 0 20f
Cw_enb2 enb2 0 20f
Xload2 vddc 0 vth2 vinn outp2 outn2 ibias2 cmp_pair
Ibias2 vddc ibias2 10u

.control
tran 20n 30u
meas tran i_on avg i(Vdd) from=4.5u to=5.5u
meas tran i_off avg i(Vdd) from=25u to=30u
let i_active = -i_on*1e6
let i_pd = -i_off*1e9
echo "i_active_ua = $&i_active"
echo "i_pd_na = $&i_pd"
meas tran i_bg avg i(Vdd_bg) from=4.5u to=5.5u
meas tran i_buf avg i(Vdd_buf) from=4.5u to=5.5u
meas tran i_dac avg i(Vdd_dac) from=4.5u to=5.5u
meas tran i_inv avg i(Vdd_inv) from=4.5u to=5.5u
meas tran i_lad avg i(Vladder) from=4.5u to=5.5u
let split_bandgap = -i_bg*1e6
let split_refbuf = -i_buf*1e6
let split_ladder = i_lad*1e6
let split_dac_supply = -i_dac*1e6
let split_sum = -(i_bg + i_buf + i_dac + i_inv)*1e6
echo "split_bandgap_ua = $&split_bandgap"
echo "split_refbuf_ua = $&split_refbuf"
echo "split_ladder_ua = $&split_ladder"
echo "split_dac_supply_ua = $&split_dac_supply"
echo "split_sum_ua = $&split_sum"
.endc
.end
