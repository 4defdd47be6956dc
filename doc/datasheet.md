# strobe-ref datasheet

strobe-ref is one threshold channel for a comparator of a 4-bit flash converter, on IHP SG13G2 with sg13_lv devices and npn13G2 bipolars. A current-mode (Banba) bandgap makes 0.4 V below a 1.08 V supply, a PMOS-input Miller buffer scales it by 1 or 2 to VREF, and an 8-bit R-2R ladder in rppd divides VREF down to the threshold VTH. The channel is powered down between scans and wakes to a threshold within 0.4% of its final value in 0.83 to 1.07 us over the three corners, without trim. The wake-up sequencer wake_seq drives its enable and precharge from a 50 MHz clock and raises ready 2.5 us after enable.

## Block diagram

```
           +----------+
 wake ---->|          |--- en -------+
 clk ----->| wake_seq |--- pre ------|--+
 rst_n --->|          |--- ready ----|--|------------------------------------------------> system
           +----------+              |  |
                                     v  v
           +-------------------------EN-PRE----------- strobe_ref -------------------------+
           |  +---------------+   VBG    +----------+   VREF   +--------------+             |
           |  | bandgap       |--------->| refbuf   |--------->| dac_r2r      |--- VTH ---->|----> comparator
           |  | core, op-amp, |   IBN    | gain 1/2 |          | 8-bit R-2R   |             |
           |  | start-up      |--------->|          |          |              |             |
           |  +---------------+          +----^-----+          +------^-------+             |
           |                                RANGE                  B7..B0                   |
           +--------------------------------------------------------------------------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | channel supply, ladder current included |
| VSS | supply | 0 V | ground |
| EN | input | CMOS on VDD | high wakes the channel, low cuts every current path |
| PRE | input | CMOS on VDD | precharge pulse from EN's rise, 0.5 us nominal, arms the start-up |
| RANGE | input | CMOS on VDD | low selects the 0.4 V range (gain 1), high the 0.8 V range (gain 2) |
| B7 to B0 | input | CMOS on VDD | threshold code, B7 the MSB |
| VTH | output | 0 to 255/256 of VREF | threshold, VREF times code / 256, for one comparator input |
| VREF | output | 0.4 or 0.8 V | buffer output, which drives the ladder alone |
| VBG | output | 0.4 V | bandgap voltage, which drives the buffer's input alone |

RANGE and the code are normally set before EN rises. A change while awake is allowed, and its settling is given under Code steps while awake. In sleep VBG, VREF and VTH are held at VSS.

| wake_seq port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | asserted low asynchronously, released synchronously |
| wake | input | asynchronous request, synchronised by two flops |
| en | output | to EN, high from the first sampled high of wake |
| pre | output | to PRE, high for the first 25 cycles (0.5 us) of en |
| ready | output | high 125 cycles (2.5 us) after en rises, until wake is sampled low |

Every output of wake_seq comes from a flop and is low in reset. A sampled low of wake drops en, pre and ready and clears the count, so every rise of en gets the full precharge and the full count.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VTH load | one comparator input (the cmp_pair preamplifier of the benches) |
| PRE width | 0 or 0.3 to 1 us from EN's rise; the start-up is armed within about 20 ns of EN either way |
| Sequencer clock | 50 MHz |

## Electrical characteristics

Every figure below comes from `.ci/run` on a clean clone of commit 096ba06 (2026-12-21, 56 minutes on 8 cores), which ran `signoff run` on the five configurations in signoff/. A second clean-clone run, of c38f119, gave the same figures. signoff/bandgap.toml, refbuf.toml and dac_r2r.toml passed. signoff/crossed.toml is open on the toggle peak over 20 mismatch samples, and signoff/strobe_ref.toml on the plain op of the bandgap alone at fast and on the code step in the 0.8 V range, all on the pending list. The corners are typical (tt, 1.2 V, 25 C), slow (ss, 1.08 V, -40 C, wcs resistors, capacitors and npn) and fast (ff, 1.32 V, 85 C, bcs). The column "Simulated on" says which netlist or model made the figure: "extracted" is the extraction of the drawn bandgap, refbuf and dac_r2r with the comparator load from its schematic, and every figure is a simulation, none a measurement.

| Row | Bench | Limit | Typical | Slow | Fast | Simulated on |
|---|---|---|---|---|---|---|
| Wake-up from EN to VTH within 0.4%, mid code, both ranges, both starts (us) | wake | at most 2 | 0.90 | 1.07 | 0.84 | extracted |
| Peak of VTH over its final value from sleep, 0.4 / 0.8 V range | wake | | 1.025 / 1.026 | 1.000 / 1.000 | 1.063 / 1.066 | extracted |
| Drift of the 0.8 V output, box method, -40 to 85 C at 1.2 V (ppm/C) | tc | at most 60 | 8.2 | 18.4 | 7.1 | extracted |
| Supply rejection at 10 kHz, VTH at mid code, 0.8 V range, VDD through 5 Ohm (dB) | psrr | at least 40 | 53.4 | 56.2 | 54.9 | extracted |
| Active current, code 85, 0.8 V range, ladder included (uA) | supply | at most 150 | 105.6 | | | extracted |
| Power-down current (nA) | supply | at most 500 | | | 75.7 | extracted |
| Major carry, code 127 to 128, 30 mismatch samples, both ranges (LSB) | carry | within 0.5 | -0.18 to +0.26 | | | extracted |
| Worst threshold error, codes 32, 85, 128, 171, 224, both ranges (%FS) | channel | within 2 at typical, 5 | 0.10 | 0.28 | -0.19 | extracted |
| Time from VTH settled to ready, three wake cycles, worst cycle (us) | duty | at least 0 | 1.59 | 1.42 | 1.64 | extracted, wake_seq in Icarus |
| Core loop phase margin (deg) | loop_core | at least 45 | 70.6 | 76.3 | 64.5 | schematic parts, extracted wiring as loads |
| Buffer loop phase margin, gain 1 / gain 2, code 85 (deg) | loop_buf | at least 45 | 76.6 / 65.3 | 80.4 / 66.9 | 71.0 / 62.1 | extracted |
| VBG 20 us after a 100 us supply ramp, EN high, no PRE (V) | startup | 0.36 to 0.44 | 0.400 | 0.401 | 0.398 | extracted |
| Model against transistors on wake-up time, worse range (%) | model | within 15 | +0.8 | +7.9 | +1.9 | model and extracted |
| Sequencer testbench failures | seq | 0 | 0 | | | RTL and model in Icarus |
| Sequencer unknown outputs after reset | seq | 0 | 0 | | | RTL in Icarus |
| Sequencer worst setup slack, slow and fast Liberty, 5% derate (ns) | flow | at least 0 | 15.09 | | | routed, OpenSTA |
| Sequencer worst hold slack, slow and fast Liberty, 5% derate (ns) | flow | at least 0 | 0.123 | | | routed, OpenSTA |
| Sequencer routing violations | flow | 0 | 0 | | | routed |
| Output noise, 1 kHz to 1 MHz, mid code, 0.8 V range (mVrms, stretch) | noise | at most 0.5 | 0.23 | 0.21 | 0.25 | extracted, .noise estimate |
| Drift under mismatch, 20 samples (ppm/C, stretch) | tc | at most 100 | 8.6 to 47.7 | | | extracted |

The sequencer rows are judged once, in the typical column, because their benches simulate no analog corner. The flow times its own slow and fast Liberty corners, and the hold slack is the fast corner's. The carry and drift-under-mismatch figures are the range over their samples at typical. The active current splits into 44.1 uA for the bandgap and 61.5 uA for refbuf, of which the ladder takes 19.9 uA (48.2, 73.7 and 23.2 uA at fast).

The project adds rows of its own, which the same runs held but for those on the pending list:

| Row | Bench | Limit | Typical | Slow | Fast | Simulated on |
|---|---|---|---|---|---|---|
| VBG 10 us after a 1 us supply ramp from 0 V, EN high, no PRE (V) | startup_step | 0.36 to 0.44 | 0.400 | 0.401 | 0.398 | extracted |
| The same, 30 mismatch samples at slow (V) | startup_step | 0.36 to 0.44 | | 0.390 to 0.408 | | extracted |
| Worst DNL over 256 codes, both ranges (LSB) | model_dac | at most 0.5 | 0.025 | 0.037 | 0.062 | model with the extracted ladder's bit weights |
| Plain op of the channel reaches the awake state | op | 1 | 1 | 1 | 1 | leaf schematics |
| Plain op of the bandgap alone reaches the awake state (open at fast) | op | 1 | 1 | 1 | 0 | leaf schematics |
| Buffer loop phase margin at codes 0 and 255, both ranges (deg) | loop_buf | at least 55 | 63.5 | 67.1 | 59.3 | extracted |
| Charge from VREF on a 255-to-0 code step, one ladder, both ranges (pC) | dac_step | within 0.4 | 0.066 to 0.151 | 0.053 to 0.091 | 0.106 to 0.213 | extracted |
| Code step while awake, worst step, 0.4 / 0.8 V range (us, open) | codestep | at most 0.2 | 0.115 / 0.246 | 0.130 / 0.216 | 0.105 / 0.229 | extracted |
| RANGE step while awake, VREF within 0.4% (us) | codestep | at most 1 | 0.192 | 0.172 | 0.180 | extracted |
| VBG within 0.1% after EN, bandgap alone (us, signoff/bandgap.toml) | settle | at most 1.2 | 0.91 | 1.10 | 0.97 | extracted |
| Worst of four wakes (first, after 20 ns, 200 ns and 1 us of sleep), each settled to 0.1% to its end, with PRE / without (us) | toggle | at most 1.2 | 0.93 / 0.95 | 1.10 / 1.15 | 1.02 / 1.03 | extracted |
| Highest VBG over its final value in those wakes, with PRE / without | toggle | at most 1.3 | 1.112 / 1.064 | 1.110 / 1.083 | 1.112 / 1.071 | extracted |
| VBG back within 0.1% after a dip of VDD to 0.6 V for 1 us with EN high (us) | dip | at most 2 | 0.48 | 0.59 | 0.39 | extracted |
| VREF against gain times VBG, 40 kOhm and 1 pF load, gain 1 / 2 (%, signoff/refbuf.toml) | refbuf_gain | within 0.5 | 0.114 / 0.041 | 0.089 / 0.013 | 0.201 / 0.114 | extracted |
| Worst bit weight against 2^k LSB, ladder alone, gain 1 / 2 (LSB, signoff/dac_r2r.toml) | ladder | within 0.5 | 0.022 / 0.017 | 0.016 / -0.028 | 0.026 / 0.054 | extracted |

Three more rows hold the skew between NMOS and PMOS that the three corners do not cross, at fs, 1.08 V and -40 C with typical passives (signoff/crossed.toml): supply rejection at 10 kHz is 53.2 dB (limit 40 dB), the core loop's phase margin 71.6 degrees (limit 45) and the drift at 1.2 V 8.2 ppm/C (limit 60 ppm/C). At the mixed corners sf_mix and fs_mix (sf or fs, 1.08 V, -40 C, resistors and npn wcs, capacitors bcs) the toggle wakes settle in 0.79 to 0.83 us and peak at 1.25 to 1.29 times their final value. Over 20 mismatch samples at fs_mix a wake after a 200 ns sleep settles in 0.72 to 0.88 us and peaks at 1.239 to 1.338, over 1.3 in 4 samples. That row is open (signoff/pending). doc/corners.md records the other crossed corners.

## Code steps while awake

A code or RANGE change while the channel is awake is allowed. The codestep bench steps the code from 0 to 255, 255 to 0, 0 to 127 and 127 to 128, 0.6 us apart, and then RANGE at code 128, and gives the time from each edge until VTH stays within 0.4% of VREF of its new value (VREF itself for the RANGE step). Times in us, from the CI run above:

| Step | Range | Typical | Slow | Fast |
|---|---|---|---|---|
| 0 to 255 | 0.4 / 0.8 V | 0.115 / 0.246 | 0.130 / 0.216 | 0.105 / 0.229 |
| 255 to 0 | 0.4 / 0.8 V | 0.073 / 0.073 | 0.080 / 0.080 | 0.066 / 0.066 |
| 0 to 127 | 0.4 / 0.8 V | 0.102 / 0.172 | 0.114 / 0.209 | 0.094 / 0.151 |
| 127 to 128 | 0.4 / 0.8 V | 0.073 / 0.081 | 0.076 / 0.088 | 0.069 / 0.077 |
| RANGE, VREF | to 0.8 V / to 0.4 V | 0.192 / 0.122 | 0.172 / 0.165 | 0.180 / 0.134 |

A step that switches legs to VREF draws their charge from it, and VREF dips by up to 0.42 V in the 0.8 V range before refbuf restores it. The dip also kicks VBG through refbuf's input device, which sets the tail of the step from 0 to 255 in the 0.8 V range (0.216 to 0.246 us, over the project's own 0.2 us, open). The step from 127 to 128 passes through a glitch of about 50 mV (0.4 V range) or 110 mV (0.8 V range) while the MSB and the lower bits switch, which is gone within 0.09 us. The comparator's output must be ignored for 0.25 us after a code change and 0.2 us after a RANGE change. With fifteen ladders on one reference, a step on one ladder would disturb the others' thresholds through VREF.

The drift under mismatch over 100 samples at typical (doc/mismatch.md, `make mismatch` at 4833b37) has a mean of 25.1 ppm/C, a sigma of 15.9 ppm/C and a worst sample of 88.1 ppm/C, and the untrimmed VBG at 25 C has a mean of 0.3998 V and a sigma of 5.0 mV (0.387 to 0.413 V).

In the duty bench ready came 2.5 us after en, and VTH had settled 1.42 us or more before it. The short sleep is one clock cycle (20 ns), the shortest that wake_seq makes. The model bench's own wake-up figures at mid code were 0.876 / 0.902 us (gain 1 / gain 2) at typical, 1.081 / 1.103 us at slow and 0.829 / 0.848 us at fast, against 0.878 / 0.888, 1.071 / 0.980 and 0.826 / 0.833 us for the transistor channel in the same runs.

A plain `op` of spice/strobe_ref.spice with EN high and PRE low converges to the awake state at typical, slow and fast without the transient fallback, and one of spice/bandgap.spice alone at typical and slow but not at fast, because the hand-written levels carry nodesets on the awake state: spice/bandgap.spice on GATE, VA, VB, VBG, IBN, the op-amp's first-stage output and the start-up detector's released state, and spice/strobe_ref.spice on refbuf's nets. ngspice applies them to each instance. Check the log for "Transient op". If it appears, or VBG is not near 0.400 V, the solution is not the awake state; then ramp the supply from 0 V with EN high in a transient, write the node voltages at its end with `wrnodev` and use them as nodesets. ngspice takes `.nodeset` values as initial conditions in a transient with `uic`, so a power-up from 0 V with `uic` needs the nodeset lines removed or `.ic` lines of its own.

## Curves

The wake, tc, psrr and codestep plots are drawn with `make plots`' gnuplot scripts (scripts/plots) from the raw files of those benches in the clean-clone CI run of 096ba06. The INL and DNL plot is from `make linearity` at commit 0ddf76a, before the ladder was drawn, and was not drawn again; model_dnl of the CI run gives the worst DNL of the extracted ladder (0.025 to 0.062 LSB, as before).

![Wake-up at the three corners](plots/wake.png)

Wake-up in the 0.8 V range at mid code, from the sleep operating point (wake bench, first case, extracted blocks, from the raw files of the clean-clone CI run named above). At the EN edge VREF shows a step of 0.08 to 0.10 V, about 20 ns long, while the buffer's supply switch and bias come on. The start-up's weak kick then brings VBG up to a first level of 0.25 to 0.4 V within 0.1 to 0.3 us, and the op-amp carries it on towards 0.4 V. When the detector releases the kick, at about 0.35 us at fast, 0.5 us at typical and 0.8 us at slow, VBG dips to 0.25 to 0.3 V for about 0.1 us and then settles. VREF follows twice VBG and peaks at 0.85 V at fast. The fall of PRE at 0.5 us leaves no visible step.

![0.8 V output against temperature](plots/tc.png)

VREF in the 0.8 V range at 1.2 V from -40 to 85 C (tc bench, extracted blocks). The spread between corners is the untrimmed level, which the channel rows hold. At 25 C a Q2 unit runs at a VBE of 0.58 V and Q1 at 0.64 V, and at 85 C at 0.48 and 0.55 V, at every corner (tc bench). Both are below the 0.65 to 0.96 V that the kit's VBIC card states as its valid range and inside its Gummel fit (0.3 to 1.04 V), so these curves from about room temperature upward rest on the fit rather than on the card's stated range.

![Supply rejection](plots/psrr.png)

Rejection of VDD at VTH, mid code, 0.8 V range (psrr bench's sweep, extracted blocks). The limit applies at 10 kHz only.

![Code steps at fast](plots/codestep.png)

Code and RANGE steps while awake at the fast corner in both ranges, from each edge (codestep bench, extracted blocks). Each switch of legs to VREF dips VREF within a few nanoseconds, and refbuf brings it back with one overshoot. VTH follows through the ladder. The last panel shows VBG kicked by each code step through refbuf's input device and back within about 0.1 us. In the 0.8 V range the step from 0 to 255 overshoots to 0.86 V at about 80 ns and is back in VTH's band at 156 ns, but VBG, still 2 mV low at 138 ns, pulls VTH out of the band once more from 170 to 229 ns.

![INL and DNL](plots/inl_dnl.png)

INL and DNL of the threshold over all 256 codes in both ranges, from the model with the transistor ladder's bit weights and without mismatch (model_dac bench, `make linearity`, doc/linearity.md). The largest steps are at the major carry, 128, and at 64 and 192.

## Sequencer

wake_seq is synthesisable SystemVerilog (rtl/wake_seq.sv). The stock OpenROAD flow of the ihp-sg13g2 platform places and routes it at 50 MHz (flow/wake_seq.tcl), with the RTL read by read_slang. Synthesis maps it to 45 standard cells, 14 of them flops (flow bench at commit 6500617, with the same RTL). The routed design has no violation, and OpenSTA finds a worst setup slack of 15.09 ns and a worst hold slack of 0.123 ns over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, timed one at a time with a 5% derate and the routed parasitics. The flow's own LVS step fails as installed and was not run.

The seq bench's testbench drives wake_seq around the real-number model over 29 enable windows in both ranges and at seven codes. It checks the width of pre (exactly 25 cycles), the delay of ready (exactly 125 cycles after en), the clearing of the count on every sampled low of wake (wake dropped during the count and during pre, 5 ns glitches, reset in the middle of a count, wake held through reset, edges on and off clock edges), and that ready never rises before the model's VTH is within 0.4% of its final value.

## Model

model/strobe_ref.sv is a real-number SystemVerilog model of one channel for system simulation, with real ports for the supply, temperature and the three outputs. Its equations and parameters are in doc/model.md. In short, VBG is a quadratic in temperature whose coefficients move linearly with VDD, the core starts after a start-up delay and settles at a limited slew and then with a time constant, the buffer recovers from overload and settles likewise with a gain of 1 or 2, and VTH is VREF times the sum of the eight per-bit weights of the code behind the ladder's time constant.

Every parameter is read from a file that the model bench makes at each corner from short runs of the extracted bandgap, refbuf and dac_r2r. `make model_params` keeps the files at typical, slow and fast as model/typical.params, model/slow.params and model/fast.params. The file that a simulation names sets the model's timing, whatever the VDD and temperature it is given, and the model does not interpolate between the files, so a simulation of the slow corner names model/slow.params. The model does not cover a start without PRE, and then waits for PRE with a warning. An unknown input gives an error and NaN outputs, a supply or temperature outside the operating conditions gives a warning, and VBG collapses to 0 V below the minimum supply in the parameter file.

## Layout

The bandgap (core, op-amp, start-up and enable inverter) is drawn by layout/bandgap.tcl in Magic and covers 71,230 um2. Its 99 npn13G2 units form one 11 by 9 common-centroid array inside a ring of dummy units, with Q1's nine units in the middle, the 72 units of Q2 around them and the two nine-unit replica groups mirrored about the middle row. The resistor units are interleaved with dummies at both ends, the core mirror is in common centroid and the op-amp's pair and load are interdigitated.

refbuf (layout/refbuf.tcl, 9,180 um2) has its input pair and mirror interdigitated ABBA, the divider's eight units alternating between its halves with a dummy at each end, and CC as two MIM units beside RZ. The divider and the gain-1 switch sense VOUT at the pin on a trunk of their own.

dac_r2r (layout/dac_r2r.tcl, 53,215 um2, 143 by 370 um) is one array of 27 rppd units of 2 by 310 um with the series units and the legs interleaved about the middle, the MSB leg beside the centre and a dummy at each end, beside a column of nine identical switch slices. Every leg's path to VREF and to VSS is 12.1 to 20.0 Ohm and the two are equal for each leg, computed by the script from the drawn wires. The ladder's VSS has a pin of its own.

DRC and LVS are clean for all three (signoff/bandgap.toml, refbuf.toml and dac_r2r.toml, clean-clone CI run of 096ba06), and every bench that contains them simulates their extraction (capacitance only). The comparator load is simulated from its schematic, and wake_seq is placed and routed by the stock flow.

![Drawn bandgap](plots/bandgap_layout.png)

![Drawn refbuf](plots/refbuf_layout.png)

![Drawn dac_r2r](plots/dac_r2r_layout.png)

## Notes for use

- VTH is not a threshold until ready. During a wake VBG and VTH rise in steps and dip once when the start-up's detector releases its kick, and VTH's peak over its final value is given in the wake table below. In the bench's start with every node at the opposite rail, VTH begins at VDD, up to about 5 times its final value in the 0.4 V range. Every node stays within the rails. The comparator's output must be ignored until ready.
- PRE is optional for the bandgap. Its start-up arms a weak kick at every enable edge, within about 20 ns without PRE, and the detector alone ends it. The toggle rows hold every wake to 1.2 us with and without PRE. The model does not cover a start without PRE and waits for PRE.
- The 0.4% settling is measured against each wake's own final value. The untrimmed level differs from the ideal code by the figures of the channel rows.
- The drift under mismatch (stretch row) is met: 7.7 to 51.3 ppm/C over the 20 samples of CI, and a worst of 88.1 ppm/C over 100 (doc/mismatch.md). The largest single part of its spread is the npn units' area draw, which nine units of Q1 leave at about 23 ppm/C one sigma in the slope (doc/attempts/tc_mismatch-5.md).
- INL and DNL come from the model with the bit weights of the ladder without mismatch. The major carry under mismatch is the carry row.
- The output noise is a .noise estimate at the awake operating point, because ngspice's devices are silent in a transient.
