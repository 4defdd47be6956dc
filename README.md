# strobe-ref

strobe-ref is the threshold reference for one comparator of a 4-bit flash converter in a spectrometer receiver, on IHP SG13G2. A current-mode (Banba) bandgap on npn13G2 makes 0.4 V, a PMOS-input two-stage Miller buffer scales it by 1 or 2, and an 8-bit voltage-mode R-2R ladder in rppd divides the buffered reference down to the comparator's threshold. The receiver sleeps between scans, so the channel is powered down between them and must give a threshold within 0.4% of its final value 2 us after enable, without trim. The start-up arms a weak sink on the core's mirror gate at every enable edge, with or without the precharge pulse (PRE, 0.5 us from the enable edge), and a detector that compares VA with the VBE of a nine-unit replica of Q1 ends it once Q1 carries about two thirds of its final current. Every node that could hold charge through a sleep is reset while EN is low, so every wake starts alike, and the detector has hysteresis, so it re-arms only when the core has collapsed.

Supply is 1.08 to 1.32 V on sg13_lv devices, and temperature runs from -40 to 85 C. The wake-up sequencer wake_seq (rtl/wake_seq.sv) drives EN and PRE from a 50 MHz clock and raises ready 2.5 us after enable, and a real-number SystemVerilog model (model/strobe_ref.sv) stands in for the channel in system simulations.

A user starts with the datasheet, doc/datasheet.md: pins, operating conditions, every row of the specification with its figures at each corner, and the main curves.

```
             EN  PRE                               RANGE        B[7:0]
              |   |                                  |             |
        +-----+---+------------------------+    +----+-----+   +---+----------+
 VDD ---| bgr_startup       bgr_opamp      |    | refbuf   |   | dac_r2r      |
        |       \             |   ^  ^     |VBG |          |VREF| 8-bit R-2R  |VTH   +----------+
        |        +---> GATE   |   VA VB   -+--->| PMOS in  +--->| rppd, 40 k  +----->| cmp_pair |
        |      bgr_core (Q1 9, Q2 72 units)|    | Miller   |   | TG switches  |      | (bench)  |
 VSS ---|           IBN -------------------+--->| x1 / x2  |   |              |      +----------+
        +------------ bandgap -------------+    +----------+   +--------------+
                                    strobe_ref (one channel)
```

## Blocks

| Block | Source | Ports |
|---|---|---|
| bgr_core | cells/bgr_core.sch | VDD VSS ENB GATE VA VB VBG IBN |
| bgr_opamp | cells/bgr_opamp.sch | VDD VSS ENB INP INN OUT |
| bgr_startup | cells/bgr_startup.sch | VDD VSS EN PRE GATE VA |
| refbuf | cells/refbuf.sch | VDD VSS ENB RANGE VIN VOUT IBN FB INN |
| dac_switch | cells/dac_switch.sch | VDD VSS EN B VREF SW |
| dac_r2r | spice/dac_r2r.spice | VDD VSS ENB VREF B0..B7 VOUT |
| cmp_pair (bench load) | cells/cmp_pair.sch | VDDC VSS VINP VINN OUTP OUTN IBIAS |
| bandgap | spice/bandgap.spice | VDD VSS EN PRE VBG IBN |
| strobe_ref | spice/strobe_ref.spice | VDD VSS EN PRE RANGE B0..B7 VTH VBG VREF |
| wake_seq | rtl/wake_seq.sv | clk rst_n wake en pre ready |
| strobe_ref model | model/strobe_ref.sv | en pre range b[7:0] vdd temp vbg vref vth |

EN high enables the channel, RANGE high selects the 0.8 V range and B7 is the MSB. bgr_opamp takes no bias from IBN (its tail and output sink are set by VA through rppd), and IBN biases refbuf alone. The cascodes of the R4 and IBN legs take their gate from a PMOS replica on a fifth leg that rebuilds VA, so their drains track VA whatever the skew between NMOS and PMOS. refbuf's feedback node (FB) and the inverting input of its pair (INN) are separate ports that strobe_ref joins, so that loop_buf can break the loop there. cmp_pair is the input stage of one flash preamplifier, on its own supply VDDC. It loads the DAC output in every bench and is not part of the IP.

## The drawn bandgap

`bandgap` (core, op-amp, start-up and enable inverter) is drawn by layout/bandgap.tcl, a Magic script that `make` runs from build/layout. It places the kit's generated MOS, rppd and MIM devices and the kit's npn13G2 cell by coordinates, row by row, and draws its own wires. Every pin is lifted to Metal2 and runs straight into the channel beside its row, where each net has its own Metal3 track, and nets that meet several channels are joined by a Metal4 trunk of their own. PRE and the start-up's inverted PRE keep an empty track and trunk slot on each side, because their edges otherwise coupled into GATE and moved VBG when PRE fell.

- The 99 npn13G2 units form one array of 11 columns by 9 rows in common centroid, inside a ring of dummy units with every terminal on VSS and with substrate ties above and below. Q1's nine units are the 3 by 3 block in the middle and Q2's 72 units fill the rest. The nine units of the cascode replica (Q5) and the nine of the start-up replica (QR) are mirror images of each other about the middle row, and each of the four groups has its centroid on the centre unit. Every unit reaches its nets in the same way, by a Metal2 stub, a Metal3 track in its channel and a Metal4 trunk, so neither Q1's nor Q2's base or emitter path is favoured.
- CA (VA to VSS, 19 by 19 um) sits beside the op-amp's compensation capacitor. Its size balances VA against the Q2 node VE2 with the drawn wiring on both.
- The units of R2a, R2b, R1 and R4 are interleaved in one array about its middle, with a dummy at each end. The replica R2a and the op-amp's resistors form a second array, also with end dummies.
- The core mirror (MP1 to MP4) is one array of 2.5 by 4 um fingers in common centroid, with the replica and bias legs at its ends. The op-amp's input pair and its load are each interdigitated ABBA.
- Every port is labelled on its Metal4 trunk. Magic writes rppd without its EXTBlock layer, so the script writes one small GDS cell per resistor size that carries it, reads it back read-only and places it over each resistor.

signoff/bandgap.toml (kind analog) runs DRC, LVS and extraction of the block and holds its own row, VBG within 0.1% of its final value at most 1.2 us after the EN edge. In signoff/strobe_ref.toml `bandgap` carries its layout key, so every bench that includes it simulates the extracted netlist, the wake-up row included. loop_core instantiates the parts and breaks the loop between them, so it stays on their schematics and carries the extracted wiring capacitance as bench loads. `make plots` draws doc/plots/bandgap_layout.png from the built GDS.

In the clean-clone CI run of commit 096ba06 (see Results), signoff/bandgap.toml passed with zero DRC errors, an LVS match, both faults caught (the layout fault by LVS, the start-up fault by the toggle peak row) and every row held, and VBG settled in 0.91, 1.10 and 0.97 us at typical, slow and fast. The block is 71,230 um², of which the npn array with its dummy ring and ties is about 101 by 143 um. Its extraction gives this wiring capacitance on the nets that loop_core loads (summed from the extracted netlist of the toggle bench at commit 66e2e5c, which has the same layout). The total includes the coupling to every other net, and loop_core takes the totals.

| Net | To VSS (fF) | Total (fF) |
|---|---|---|
| GATE | 57.5 | 230.1 |
| VA | 96.8 | 177.7 |
| VB | 33.0 | 76.5 |
| VBG | 11.1 | 65.8 |
| IBN | 9.0 | 71.3 |
| VE2 (Q2) | 363.7 | 435.4 |

## The drawn buffer and ladder

refbuf is drawn by layout/refbuf.tcl in the same rows and channels as the bandgap. Its input pair (16 fingers) and its mirror are interdigitated ABBA on shared stripes, the cascodes are split in halves placed ABBA, and the eight divider units alternate between the upper and the lower half of the divider, with a dummy at each end. RZ and the two MIM units of CC sit in the divider's row. The load current and the feedback have trunks of their own that meet only at a Metal5 strap under the VOUT label, so the divider's top and the gain-1 switch MS1 sense VOUT at the pin and not at the output devices.

dac_r2r is one array of 27 rppd units (2 by 310 um, one orientation, each its own instance): the 16 leg units, the 7 series units and the 2 termination units, with the series units and the legs alternating outward from the middle, the MSB leg's two units beside the centre and a dummy at each end. Beside it, the nine switch slices (cells/dac_switch.sch, one bit's break-before-make driver, transmission gate and pull-down) are one Magic cell placed nine times in a column. The ninth has its bit tied low and is the termination's always-on pull-down. Every leg meets one VREF strap and one VSS strap on 3 um of Metal5 through eight Via4 cuts, and the ladder's VSS leaves by its own pin, apart from refbuf's divider.

Extraction is capacitance only, so the wire resistances that the carry and the gain rest on are kept small by construction and printed by the scripts from the drawn geometry (`make layout`, sheet and via resistance at the targets of the SG13G2 process specification):

| Wire | Resistance (Ohm) |
|---|---|
| Each ladder leg to VREF, and to VSS | 12.1 (MSB) to 20.0 (termination), equal within 0.01 for every leg |
| Series wiring between two series units | 19.6 to 23.8 |
| refbuf, output devices to the VOUT pin | 38.8 (ML), 45.7 (MO) |
| refbuf, VOUT pin to the divider's top, to MS1 | 59.5, 48.3 |

The path from the output devices to the pin is inside the loop, and the divider carries 4 uA, so these move VREF by about 0.03% at most. strobe_ref carries estimated wiring between the blocks: 6.6 Ohm and 30 fF on VREF from refbuf to the ladder, and 5.9 Ohm and 40 fF on the ladder's own VSS return, and the benches that place the blocks directly carry the same.

signoff/refbuf.toml and signoff/dac_r2r.toml (kind analog) run DRC, LVS and extraction of each block with the drawn blocks ahead of it. refbuf_gain holds VREF within 0.5% of gain times VBG with the ladder's heaviest load, behind the drawn bandgap. ladder_weights holds every bit's weight within 0.5 LSB of 2^k LSB, with the ladder driven by the drawn bandgap and refbuf. The comparator pair, which is never drawn, is left out of the ladder's own bench, whose figures are static. A planted layout fault (tests/faults/ladder_leg_node.patch) ties one leg unit to the wrong node, and LVS must fail. In signoff/strobe_ref.toml and signoff/crossed.toml both blocks carry their layout keys, so every bench that contains them simulates their extraction, loop_buf included, because it breaks the loop between the ports FB and INN. Only loop_core (the bandgap's parts), op (the hand-written levels on the leaf schematics, as an integrator runs them) and the comparator load stay schematics.

## Start-up after any sleep

bgr_startup kicks the core with one weak sink (W/L 0.3/7 um, 2 to 6 uA) on GATE, which moves GATE at about 1 V/us, no faster than bgr_opamp can follow once VA wakes its tail. The sink is armed at every enable edge, at once with PRE and within about 20 ns without it. The detector compares VA with VR, the VBE of a nine-unit replica fed from GATE at 1/17 of a core leg, and ends the sink at once when Q1 carries more than that, near two thirds of its final current. Once released, the replica's current is switched off, so VR falls to the level its floor string gives it, about VT ln 10 lower, and only a core that has collapsed towards zero current re-arms the sink.

- Every node that could hold charge through a sleep is clamped while EN is low: VR, the detector's tail bias NT and the internal nodes of both floor strings in bgr_startup, VA, VB and the cascode replica's node in bgr_core, and the load's gates (ND) and the Miller node (NZ) in bgr_opamp, whose output pull-up is also wider so that GATE is back at VDD within 20 ns. A wake after a sleep of 200 ns or 1 us then looks exactly like the first, and one after 20 ns close to it.
- ENL holds the op-amp's first-stage output at VDD for about 50 ns after enable, long enough to pull it up when it woke low, and short enough that the op-amp meets the kick instead of winding up against it.
- CA on VA is sized against VE2 with the drawn wiring on both, so that the op-amp sees no false error while the core rises. It sets the trade between the peak at the mixed corners and the wake at slow (doc/failures/bgr-startup-kick-overshoot.md).

The toggle bench (benches/toggle.sp) runs the extracted bandgap through four wakes of 3 us in one transient: from the sleep operating point and after sleeps of 20 ns, 200 ns and 1 us, with a 0.5 us PRE at every wake or without PRE (the rows' parameter precharge, one run each), and prints each wake's settling to 0.1% (the last time VBG is outside its band, so a late re-arm shows) and its peak over its final value. Rows of the project's own hold every wake to 1.2 us and the peak to 1.3 times the final value, at typical, slow and fast in signoff/bandgap.toml and at the mixed corners sf_mix and fs_mix (sf or fs, 1.08 V, -40 C, resistors and npn wcs, capacitors bcs) in signoff/crossed.toml. There a shorter deck (benches/toggle_short.sp, a first wake and one after 200 ns, with PRE) runs over 20 mismatch samples at fs_mix. The dip bench (benches/dip.sp) holds EN high while VDD falls to 0.6 V for 1 us, and its row holds VBG back within 0.1% of its final value 2 us after the supply returns. A planted fault (tests/faults/kick_length.patch) draws the sink at L 0.7 um, and the toggle peak row must fail.

The hand-written levels carry nodesets on the main nets, on the start-up detector's released state and on refbuf's nets, which ngspice scopes to each instance, so that a plain `op`, as an integrator runs it, reaches the awake state. The op bench (benches/op.tcl) runs it on the leaf schematics and refuses the transient fallback. The channel's op converges at typical, slow and fast. The bandgap's alone converges at typical and slow, and falls back at fast, which is open after three recorded attempts of nodesets (doc/attempts/op_bandgap-1.md to -3.md, signoff/pending).

## Sequencer, model and duty-cycled run

wake_seq samples wake through two flops and drives en, pre and ready from flops. en rises on the first sampled high of wake, pre is high for the first 25 cycles of en, and ready rises 125 cycles after en. The first sampled low of wake drops all three and clears the count. Reset is asserted asynchronously and released synchronously, and every output is low in reset.

- The seq bench (benches/seq.tcl) runs two Icarus testbenches. benches/seq_tb.sv checks wake_seq around the real-number model over 29 enable windows in both ranges at seven codes: clean wakes, wake edges on and off clock edges, wake dropped during the count and during pre, 5 ns glitches, reset in the middle of a count and wake held through reset. In every window ready must not rise before the model's VTH is within 0.4% of its final value. benches/seq_reset_tb.sv counts unknown outputs in and after reset.
- The flow bench (flow/wake_seq.tcl) takes wake_seq through the stock OpenROAD flow of the ihp-sg13g2 platform at 50 MHz, with the RTL read by read_slang, and times the routed design with OpenSTA at the slow and the fast Liberty corner, one at a time, with a 5% derate and the routed parasitics. The flow's own `make lvs` fails as installed and is not used.
- The model (model/strobe_ref.sv, doc/model.md) has VBG as a quadratic in temperature with a supply term, the start-up delay, the core's and the buffer's slew and time constant, the gain of 1 or 2, and VTH as VREF times the per-bit weights of the code. It reads every number from a parameter file. The model bench (benches/model.tcl) makes that file at its corner from short runs of the extracted bandgap, refbuf and dac_r2r, runs the model in Icarus and the transistor wake-up of the channel at mid code in both ranges, and prints their difference. `make model_params` keeps the files of the three corners as model/typical.params, slow.params and fast.params. The file that a simulation names sets the model's timing, and the model does not interpolate between them. An unknown input gives an error and NaN outputs, and model_check, the model's own Icarus testbench, holds a case for each kind of bad input.
- The model_dac bench takes the DAC's bit weights from the transistor ladder and runs the model over all 256 codes in both ranges for DNL and INL. `make linearity` records them at the three corners in doc/linearity.md.
- The duty bench (benches/duty.sp) puts wake_seq, compiled by Icarus and run through d_cosim, in front of the transistor channel with its extracted bandgap, for three wake cycles: code 85 in the 0.4 V range from the sleep operating point, code 171 in the 0.8 V range after a sleep of one clock cycle (20 ns, the shortest that wake_seq makes), in which VA falls by only about 0.1 V, and code 224 in the 0.4 V range after a 1 us sleep. Its figure is the worst cycle's time from VTH entering its 0.4% band to the rise of ready.

## Results

The figures come from `.ci/run` on a clean clone of commit 096ba06 on 2026-12-21, which gave SIGNOFF PASS for signoff/bandgap.toml, signoff/refbuf.toml and signoff/dac_r2r.toml and SIGNOFF OPEN for signoff/crossed.toml and signoff/strobe_ref.toml, each open only on rows of the pending list, in 56 minutes (3333 s) on 8 cores. That is over the 30 minutes the project aims at (44 minutes for the run of 96933af), because the five configurations now run side by side and every bench of the channel simulates three extracted blocks, and it is recorded as open. The commits after 096ba06 change documents and the plots, write the model's parameter files from that run's model bench (`make model_params_files` on its output; the seq bench and model_check pass with them), and move the layout scripts' last steps into one procedure of layout/common.tcl, after which the three GDS files were rebuilt and compared with 096ba06's record by record: they differ only in their dates. A second clean-clone run, of c38f119 (after those commits), gave the same figures and verdicts in 3249 s. The bandgap, refbuf and dac_r2r are simulated from their extraction in every bench but loop_core and op, and the comparator load from its schematic, so signoff labels the channel's figures "on the schematic". The slow corner is ss, 1.08 V, -40 C with wcs resistors, capacitors and npn, and the fast corner ff, 1.32 V, 85 C with bcs. doc/datasheet.md gives the same figures with the curves.

| Row | Limit | Typical | Slow | Fast | Simulated on |
|---|---|---|---|---|---|
| Wake-up to 0.4%, mid code, both ranges, both starts (us) | at most 2 | 0.90 | 1.07 | 0.84 | extracted blocks |
| Drift of the 0.8 V output, box method (ppm/C) | at most 60 | 8.2 | 18.4 | 7.1 | extracted blocks |
| Supply rejection at 10 kHz, VTH, VDD through 5 Ohm (dB) | at least 40 | 53.4 | 56.2 | 54.9 | extracted blocks |
| Active current, code 85, 0.8 V range (uA) | at most 150 | 105.6 | | | extracted blocks |
| Power-down current (nA) | at most 500 | | | 75.7 | extracted blocks |
| Major carry 127 to 128, 30 mismatch samples, both ranges (LSB) | within 0.5 | -0.18 to +0.26 | | | extracted blocks |
| Worst threshold error, 5 codes, both ranges (%FS) | within 2 (typical), 5 | 0.10 | 0.28 | -0.19 | extracted blocks |
| VTH settled before ready, duty-cycled run, worst of 3 cycles (us) | at least 0 | 1.59 | 1.42 | 1.64 | extracted blocks, wake_seq in Icarus |
| Core loop phase margin (deg) | at least 45 | 70.6 | 76.3 | 64.5 | schematic parts, extracted wiring as loads |
| Buffer loop phase margin at code 85, gain 1 / 2 (deg) | at least 45 | 76.6 / 65.3 | 80.4 / 66.9 | 71.0 / 62.1 | extracted blocks |
| VBG 20 us after a 100 us supply ramp (V) | 0.36 to 0.44 | 0.400 | 0.401 | 0.398 | extracted bandgap |
| Model against transistors, wake-up time (%) | within 15 | +0.8 | +7.9 | +1.9 | extracted blocks |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |
| Sequencer setup / hold slack at slow and fast, 5% derate (ns) | at least 0 | 15.09 / 0.123 | | | routed, OpenSTA |
| Sequencer routing violations | 0 | 0 | | | routed |
| Buffer loop phase margin at codes 0 and 255, both ranges (deg, own row) | at least 55 | 63.5 | 67.1 | 59.3 | extracted blocks |
| VBG 10 us after a 1 us supply ramp, from 0 V (V, own row) | 0.36 to 0.44 | 0.400 | 0.401 | 0.398 | extracted bandgap |
| The same, 30 mismatch samples at slow (V, own row) | 0.36 to 0.44 | | 0.390 to 0.408 | | extracted bandgap |
| Worst DNL, 256 codes, both ranges (LSB, own row) | at most 0.5 | 0.025 | 0.037 | 0.062 | model, extracted ladder's bit weights |
| Plain op of the channel, awake (own row) | 1 | 1 | 1 | 1 | leaf schematics |
| Plain op of the bandgap alone, awake (own row, open at fast) | 1 | 1 | 1 | 0 | leaf schematics |
| Charge from VREF on a 255-to-0 step, one ladder, both ranges (pC, own row) | within 0.4 | 0.066 to 0.151 | 0.053 to 0.091 | 0.106 to 0.213 | extracted blocks |
| Code step while awake, worst step, 0.4 / 0.8 V range (us, own row, open) | at most 0.2 | 0.115 / 0.246 | 0.130 / 0.216 | 0.105 / 0.229 | extracted blocks |
| RANGE step while awake, VREF to 0.4% (us, own row) | at most 1 | 0.192 | 0.172 | 0.180 | extracted blocks |
| Output noise, 1 kHz to 1 MHz, .noise estimate (mVrms, stretch) | at most 0.5 | 0.23 | 0.21 | 0.25 | extracted blocks |
| Drift under mismatch, 20 samples (ppm/C, stretch) | at most 100 | 8.6 to 47.7 | | | extracted blocks |

The blocks' own configurations hold these rows on their extraction, with the blocks ahead of them drawn too. Each toggle figure is the worst of its four wakes.

| Row | Configuration | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| VBG within 0.1% after EN, settle bench (us) | bandgap | at most 1.2 | 0.91 | 1.10 | 0.97 |
| Toggle, with PRE, every wake settled to its end (us) | bandgap | at most 1.2 | 0.93 | 1.10 | 1.02 |
| Toggle, without PRE (us) | bandgap | at most 1.2 | 0.95 | 1.15 | 1.03 |
| Toggle, peak of VBG over final, with / without PRE | bandgap | at most 1.3 | 1.112 / 1.064 | 1.110 / 1.083 | 1.112 / 1.071 |
| Supply dip to 0.6 V for 1 us, VBG back within 0.1% after VDD returns (us) | bandgap | at most 2 | 0.48 | 0.59 | 0.39 |
| VREF against gain times VBG, ladder's heaviest load, gain 1 / 2 (%) | refbuf | within 0.5 | 0.114 / 0.041 | 0.089 / 0.013 | 0.201 / 0.114 |
| Worst bit weight against 2^k LSB, gain 1 / 2 (LSB) | dac_r2r | within 0.5 | 0.022 / 0.017 | 0.016 / -0.028 | 0.026 / 0.054 |

signoff/crossed.toml held psrr_fs_cold (53.2 dB), pm_core_fs_cold (71.6 degrees) and tc_fs (8.2 ppm/C) at fs, 1.08 V, -40 C, and at the mixed corners sf_mix and fs_mix every toggle wake settled in 0.79 to 0.82 us with PRE and 0.80 to 0.83 us without, with peaks of 1.27 to 1.29 and 1.25 to 1.27. Over 20 mismatch samples at fs_mix the short toggle deck settled in 0.72 to 0.88 us, but its peak reached 1.239 to 1.338, over 1.3 in 4 samples, which is an open row. The active current splits into 44.1 uA for the bandgap and 61.5 uA for refbuf, of which the ladder takes 19.9 uA (supply bench at typical). The model bench's own wake-up figures, the duty bench's cycles and the sequencer's flow figures are in the datasheet. doc/corners.md, doc/mismatch.md, doc/pre_sweep.md and doc/linearity.md are recorded make targets, not CI, and each names the commit it was made at.

Notes on the figures:
- The wake-up figure is the worse of two starts: from the sleep operating point, and from every high-impedance node at the rail opposite its sleep level. From sleep VTH peaks at 1.00 to 1.07 times its final value. From the opposite rail it starts at VDD, up to 5.5 times its final value in the 0.4 V range.
- The wake-up at slow, 1.07 us in the 0.4 V range, is over the 1.0 us that the start-up's revision aimed to keep it at, and stands on the pending list after three recorded attempts (doc/attempts/wake_slow-1.md to -3.md). Two of them reached 0.92 and 0.96 us, each by raising the toggle peak at fs_mix over 1.3.
- The step from code 0 to 255 in the 0.8 V range takes 0.216 to 0.246 us against the code_step row's 0.2 us. All eight legs draw their charge from VREF at once, the dip swings refbuf's pair and kicks VBG through the input device's gate capacitance, and VTH follows VBG's recovery (doc/failures/refbuf-code-step-vbg-kick.md). A filter on refbuf's input met the row but slowed the wake, so it stays open after three recorded attempts (doc/attempts/code_step-1.md to -3.md).
- The worst carry sample (typical, 0.8 V range, sample 8, +0.259 LSB) was run again with its waveform written. Every code is flat over its 0.4 us window, VREF moves by 0.19 mV between codes 127 and 128, as its 29.6 Ohm output resistance gives, and the rest is the sample's draw of the ladder units.
- loop_core breaks the core loop at GATE with the IBN path live, on the parts' schematics, with the wiring capacitance of the drawn bandgap's extraction added as bench loads. loop_buf breaks the buffer loop between FB and INN on the extracted refbuf, with the same double-injection probe.
- loop_core, loop_buf, psrr and noise are linearised at a converged DC operating point. benches/small_signal.tcl runs each deck's supply ramp once with uic, writes every node voltage at its end, runs the deck's op from those nodesets and refuses the start unless VDD, VBG, VA, VB, GATE, IBN, the op-amp's N1 and OUT, refbuf's first stage, VREF and VTH (those the deck has) are within 1 mV of the ramp's end, before any AC or noise analysis (doc/failures/bench-loop-core-ramp-step.md, bench-nodeset-convergence.md).
- The noise figure is a small-signal estimate from .noise at the awake operating point.
- The drift under mismatch over 100 samples (doc/mismatch.md, `make mismatch` at 4833b37, before refbuf was drawn) has a mean of 25.1 ppm/C, a sigma of 15.9 and a worst sample of 88.1 ppm/C, within the stretch limit of 100. The draws differ from the 20 of CI, whose worst is 47.7 ppm/C.
- The sequencer rows simulate no analog corner, so they are judged once. The flow times its own slow and fast Liberty corners.

The planted faults in the same run: refbuf's range switches with swapped gates in its schematic and its layout (tests/faults/range_switch_swap.patch) failed function_typical, a count in wake_seq that is not cleared when wake drops (tests/faults/wake_seq_count_kept.patch) failed seq_bench, every npn unit's base drawn to the Q2 node (tests/faults/q1_base_to_q2.patch) failed the bandgap's LVS, the start-up's kick drawn at L 0.7 um (tests/faults/kick_length.patch) failed toggle_pre_peak, the MSB ladder unit drawn 301 um long in the ladder's netlist and layout (tests/faults/msb_leg_length.patch) failed model_dnl, and a ladder unit's lower end drawn to the wrong node (tests/faults/ladder_leg_node.patch) failed the ladder's LVS. `signoff/pending` holds every open item with its reason: four figures, each with three recorded attempts in doc/attempts (the toggle peak over 20 mismatch samples at fs_mix, the wake-up at slow against the revision's 1.0 us, the plain op of the bandgap alone at fast, and the code step in the 0.8 V range).

## Use

Tools: ngspice with its d_cosim bridge to Icarus, xschem, Magic, Netgen and KLayout (which signoff drives for LVS and DRC), Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh with tcllib and tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command installed on this machine. The plots are drawn by gnuplot (the Debian package gnuplot-nox), and the layout picture by KLayout's Python module ($PYTHON_EXE), because KLayout has no Tcl interface. signoff is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists and the bandgap's GDS, and runs the wake bench at the typical corner |
| `make layout` | builds the GDS of bandgap, refbuf and dac_r2r under build/layout from their scripts in layout/, and prints the wire resistances the scripts compute |
| `make test` | runs the Tcl measurement tests and the model's testbench (model_check), then `signoff run` on the five configurations in `signoff/` side by side, and prints each one's log once all have ended |
| `make pre_sweep` | runs the wake bench with PRE of 0.3, 0.5 and 1 us at the three corners (recorded in doc/pre_sweep.md) |
| `make crossed` | runs the short benches at the crossed corners of signoff/crossed.toml (recorded in doc/corners.md) |
| `make seq` | runs the sequencer's Icarus benches |
| `make flow` | takes wake_seq through the stock OpenROAD flow and times it at slow and fast |
| `make model_params` | remakes the model's parameter files at typical, slow and fast from the model bench's block runs |
| `make mismatch` | runs the tc bench at typical over 100 mismatch samples (recorded in doc/mismatch.md) |
| `make linearity` | INL and DNL from the model with the transistor bit weights at the three corners (doc/linearity.md) |
| `make plots` | runs the wake, tc, psrr and model_dac benches at the three corners and codestep at fast, and draws the datasheet's plots and the layout pictures of the three drawn blocks |
| `make pending` | prints the open items |

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, with the reason for each size beside the device |
| spice | hand-written levels above the leaves (bandgap, dac_r2r, strobe_ref) |
| layout | the Magic scripts that draw bandgap, refbuf and dac_r2r, and the primitives and row wiring they share (common.tcl) |
| rtl | wake_seq |
| model | the real-number model and its parameter files at typical, slow and fast (typical.params, slow.params, fast.params) |
| flow | the OpenROAD flow script, its configuration and constraints for wake_seq |
| benches | plain ngspice decks, one per figure, the model and sequencer benches and their testbenches |
| scripts | Tcl measurements (raw-file reader, settling time, box-method drift, worst case, model fits), the gnuplot scripts and the layout picture |
| tests | tcltest cases for the measurements, with generated inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the configurations (the channel, the crossed corners and the three drawn blocks), the locked limits and the pending list |
| doc | datasheet, design review, model notes, design failures, recorded attempts, recorded sweeps and the plots |

Netlists, simulation runs and reports are written under `build/` and never committed.
