# dac_r2r: pull-down on before the transmission gate is off

Each leg of dac_r2r switches its 2R to VREF through a transmission gate (MSN, 16/0.5 um, and MSP, 24/0.13 um) and to VSS through MSG (3.2/0.13 um). In the first ladder MSP and MSG shared one gate net, ONB = NAND(B, EN), and MSN took ON from a minimum inverter on ONB. When a bit fell, MSG turned on with ONB, while ON still had to fall through that inverter, which drives MSN's gate of about 0.1 pF. For about 1 ns every falling leg joined VREF to VSS through MSN and MSG.

## Case

The dac_step bench (benches/dac_step.sp) wakes one ladder with the bandgap and refbuf at code 255, loaded by cmp_pair, steps the code to 0 at 2 us and back to 255 at 3 us, and reads the ladder's own VREF current through a 0 V source at its VREF pin. The charge of a step is the integral of that current less its final value over the 500 ns after the edge, so the change of steady current between the two codes is not counted. The dip is VREF's mean over the 200 ns before the edge less its minimum after it.

The figures below come from `signoff sim signoff/strobe_ref.toml dac_step --corner typical,slow,fast -j 2`, on the schematic ladder with the extracted bandgap. The runs before the fix are at commit f6f9fd9, which adds the bench to the unchanged ladder, and the runs after it on the ladder of commit 4e64a11.

| Corner, range | 255 to 0, charge (pC) | 255 to 0, dip (mV) | 255 to 0, peak current (uA) | 0 to 255, charge (pC) | 0 to 255, dip (mV) |
|---|---|---|---|---|---|
| typical, 0.4 V, before | 0.289 | 435 | 288 | 0.453 | 194 |
| typical, 0.4 V, after | 0.104 | 236 | 154 | 0.493 | 228 |
| typical, 0.8 V, before | 0.225 | 618 | 242 | 1.473 | 425 |
| typical, 0.8 V, after | -0.009 | 118 | 51 | 1.513 | 464 |
| slow, 0.4 V, before | 0.278 | 420 | 236 | 0.585 | 174 |
| slow, 0.4 V, after | 0.041 | 136 | 77 | 0.614 | 191 |
| slow, 0.8 V, before | 0.096 | 321 | 127 | 1.495 | 393 |
| slow, 0.8 V, after | -0.021 | 97 | 45 | 1.523 | 413 |
| fast, 0.4 V, before | 0.304 | 426 | 323 | 0.310 | 202 |
| fast, 0.4 V, after | 0.179 | 364 | 239 | 0.358 | 247 |
| fast, 0.8 V, before | 0.339 | 794 | 321 | 1.368 | 437 |
| fast, 0.8 V, after | 0.028 | 196 | 98 | 1.416 | 485 |

Before the fix, the step from 255 to 0 pulled VREF to VSS at every corner and in both ranges (to -34 mV at typical in the 0.4 V range, to 5 mV at fast in the 0.8 V range) within 1 ns, and refbuf took about 4 ns to restore it. The charge stayed at 0.10 to 0.34 pC, under the 0.4 pC of the dac_step_charge row. Once VREF reached VSS the short had nothing left to draw, so only the charge on VREF's own node and what refbuf's output stage could source in that time crossed the probe. On the real buffer the fault therefore shows in the dip and the peak current, and the charge row did not fail on the old drivers. In a scratch deck that drives the same ladder from an ideal 0.4 V source at fast, the step from 255 to 0 drew 3.74 pC, and the current through bit 7's MSN while its MSG conducted came to 453 fC.

## Fix

The drivers are now break-before-make by logic. MSG's gate PD is an AOI gate, PD = NOT(ON or (B and EN)), so it rises only once ON, the later of the two gate drives, has fallen. The gate drive is ONB = NAND(B, EN, PDB), with PDB the inverse of PD, so ONB and then ON turn the gate on only once PD has fallen. EN is an input of the NAND and not of the pull-down's path alone, so the order also holds when EN falls with a bit set. In the scratch deck a version with EN on the pull-down's path drew 6.5 pC on that edge. Every new device is a minimum short-channel device, as in the old drivers, for low leakage in sleep. The switch sizes, and with them the leg's path resistances, are unchanged, and the eight slices are identical.

In the scratch deck at fast, 0.4 V range, the step from 255 to 0 now draws 0.31 pC from the ideal source, and the current through bit 7's MSN while its MSG conducts is at most 11 fC, most of it the tail of MSN's gate current. The same deck gave at most 15 fC at the other locked corners, at sf and fs at 1.08 V and -40 C and at 1.32 V and 85 C, and at ff at 1.08 V, -40 C and ss at 1.32 V, 85 C.

## What is left

The step from 255 to 0 still dips VREF in the 0.4 V range, by 364 mV at fast for about 2 ns. In that range MSN carries the gate's current, and its gate charge goes into VREF as ON falls, before PD rises. The waveform at fast shows the edges in order: ONB rises and lifts VREF by 0.1 V through MSP's gate, ON falls over about 1 ns and pulls VREF down to 36 mV with a peak of 239 uA, PD then rises with no current from VREF, and refbuf restores VREF by 4 ns and settles after a 30 mV overshoot. The step from 0 to 255 draws the legs' own charge, 1.4 to 1.5 pC in the 0.8 V range, and VREF falls by 413 to 485 mV and recovers over about 40 ns, as it did before the fix. Both are set by the switch sizes and refbuf's output stage, not by the drivers.

The drivers add two leaking devices a bit in sleep. The supply bench's power-down current at fast rose from 67.0 nA to 78.2 nA.
