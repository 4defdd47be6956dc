strobe-ref duty-cycled run, wake_seq in Icarus in front of the channel, three wake cycles

.include spice/strobe_ref.spice

* WAKE SEQUENCE
* wake is held 3.1 us per cycle, which leaves 0.55 us after ready to take the settled threshold.
* The first sleep is one clock cycle of en low, the shortest that wake_seq can make: wake falls
* 10 ns before the clock edge at 3.21 us and rises 10 ns after it, so exactly one sample of wake
* is low, and VA has fallen by only about 0.1 V from its awake level when en rises again.
* The second sleep is 1 us, long enough for every sleep level to be restored.
.param tedge=100p
.param on=3.1u
.param short_sleep=20n
.param long_sleep=1u
.param rise1=100n
.param fall1={rise1+on}
.param rise2={fall1+short_sleep}
.param fall2={rise2+on}
.param rise3={fall2+long_sleep}
.param fall3={rise3+on}

* Range and code change in the middle of each sleep, while en is low. en follows wake by
* 2.5 clock periods through the synchroniser.
.param lag=50n
.param swap1={fall1+lag+short_sleep/2}
.param swap2={fall2+lag+long_sleep/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* SEQUENCER INPUTS
Vclk clk 0 PULSE(0 {vdd} 10n {tedge} {tedge} {10n-tedge} 20n) ; 50 MHz
Vrst rst_n 0 PWL(0 0 40n 0 {40n+tedge} {vdd})
Vwake wake 0 PWL(0 0 {rise1} 0 {rise1+tedge} {vdd} {fall1} {vdd} {fall1+tedge} 0
+ {rise2} 0 {rise2+tedge} {vdd} {fall2} {vdd} {fall2+tedge} 0
+ {rise3} 0 {rise3+tedge} {vdd} {fall3} {vdd} {fall3+tedge} 0)
Ain [clk rst_n wake] [clk_d rst_n_d wake_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* The vector's first node is bit 2 of the wrapper's ports.
Aseq [clk_d rst_n_d wake_d] [en_d pre_d ready_d] sequencer
.model sequencer d_cosim(delay=100p simulation="ivlng" sim_args=["$ROOT/build/duty/duty_seq.vvp"])
Aout [en_d pre_d ready_d] [en_s pre_s ready] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
Ren en_s en 1k
Rpre pre_s pre 1k

* RANGE AND CODE
* 85 in the 0.4 V range, 171 in the 0.8 V range, then 224 in the 0.4 V range. Codes 85 and 171
* draw the most ladder current from VREF.
.subckt code_pin node params: first=0 second=0 third=0
V1 source 0 PWL(0 {first} {swap1} {first} {swap1+tedge} {second} {swap2} {second} {swap2+tedge} {third})
R1 source node 1k
.ends code_pin
Xrange range code_pin first=0 second={vdd} third=0
Xb0 b0 code_pin first={vdd} second={vdd} third=0
Xb1 b1 code_pin first=0 second={vdd} third=0
Xb2 b2 code_pin first={vdd} second=0 third=0
Xb3 b3 code_pin first=0 second={vdd} third=0
Xb4 b4 code_pin first={vdd} second=0 third=0
Xb5 b5 code_pin first=0 second={vdd} third={vdd}
Xb6 b6 code_pin first={vdd} second=0 third={vdd}
Xb7 b7 code_pin first=0 second={vdd} third={vdd}

* CHANNEL
Xdut vdd 0 en pre range b0 b1 b2 b3 b4 b5 b6 b7 vth vbg vref strobe_ref

* COMPARATOR LOAD
* the reference input follows each cycle's ideal threshold, so the pair sits at its decision point
Vinn vinn_s 0 PWL(0 {0.4*85/256} {swap1} {0.4*85/256} {swap1+tedge} {0.8*171/256}
+ {swap2} {0.8*171/256} {swap2+tedge} {0.4*224/256})
Rinn vinn_s vinn 10k
Xload vddc 0 vth vinn outp outn ibias cmp_pair
Ibias vddc ibias 10u

.control
* en falls for the third time at about 10.47 us
tran 1n 10.55u
set filetype=ascii
write duty.raw v(en) v(pre) v(ready) v(vth)
.endc
.end
