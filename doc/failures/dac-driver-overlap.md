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

Before the fix, the step from 255 to 0 pulled VREF below VSS in the 0.4 V range at all three corners (to -34, -19 and -27 mV at typical, slow and fast) within 2 ns of the edge, and refbuf took another 3 to 5 ns to restore it. In the 0.8 V range VREF fell to 183 mV, 483 mV and 5 mV. The charge stayed at 0.10 to 0.34 pC, under the 0.4 pC of the dac_step_charge row. The short could draw only the charge on VREF's own node and what refbuf's output stage sources in a few nanoseconds, so the charge that crossed the probe stayed small while VREF collapsed. On the real buffer the fault therefore shows in the dip and the peak current, and the charge row did not fail on the old drivers. In a scratch deck that drives the same ladder from an ideal 0.4 V source at fast, the step from 255 to 0 drew 3.74 pC, and the charge that bit 7 passed from VREF to VSS (the integral of the smaller of its gate's and its pull-down's currents) came to 453 fC.

## Fix

The drivers are now break-before-make by logic. MSG's gate PD is an AOI gate, PD = NOT(ON or (B and EN)), so it rises only once ON, the later of the two gate drives, has fallen. The gate drive is ONB = NAND(B, EN, PDB), with PDB the inverse of PD, so ONB and then ON turn the gate on only once PD has fallen. EN is an input of the NAND and not of the pull-down's path alone, so the order also holds when EN falls with a bit set. In the scratch deck a first version, PD = NOT(EN and (ON or B)), raised PD as soon as EN fell and drew 6.5 pC on that edge. Every new device is a minimum short-channel device, as in the old drivers, for low leakage in sleep. The switch sizes, and with them the leg's path resistances, are unchanged, and the eight slices are identical.

In the scratch deck at fast, 0.4 V range, the step from 255 to 0 now draws 0.31 pC from the ideal source, and bit 7 passes at most 11 fC from VREF to VSS, most of it the tail of MSN's gate current while MSG turns on. That figure stayed at or below 15 fC in both ranges at typical, slow and fast, and in the 0.4 V range at sf and fs at 1.08 V and -40 C and at 1.32 V and 85 C, at ff at 1.08 V and -40 C and at ss at 1.32 V and 85 C.

The dac_step bench also ran at the eight crossed corners of signoff/crossed.toml in both ranges (`signoff sim signoff/crossed.toml dac_step --corner sf_cold,fs_cold,sf_hot,fs_hot,ff_low,ss_high,ss_bcs,ff_wcs --at gain=1,2 -j 2`, commit 5a9cf96). The charge of the step from 255 to 0 was -0.026 to 0.175 pC, highest at ff_wcs in the 0.4 V range, with a dip of at most 371 mV there.

## What is left

The step from 255 to 0 still dips VREF in the 0.4 V range, by 364 mV at fast for about 2 ns. In that range MSN carries the gate's current, and its gate charge goes into VREF as ON falls, before PD rises. The waveform at fast shows the edges in order: ONB rises and lifts VREF by 0.1 V through MSP's gate, ON falls over about 1 ns and pulls VREF down to 36 mV with a peak of 239 uA, PD then rises, and the current that follows (about 30 uA, decaying) recharges the ladder's VREF pin as refbuf restores VREF by 4 ns, with a 30 mV overshoot that settles over the next 100 ns. The step from 0 to 255 draws the legs' own charge, 1.4 to 1.5 pC in the 0.8 V range, and VREF falls by 413 to 485 mV, comes back over 30 to 40 ns and overshoots by up to 85 mV. That step draws 0.03 to 0.05 pC more than before the fix and dips 17 to 48 mV deeper, a difference we have not traced. Both dips are set by the switches' charge against what refbuf's output stage can deliver, and they belong to the code-step work that follows.

The drivers add two devices a bit that leak in sleep (MNGO and MPGI). The supply bench's power-down current at fast is 78.2 nA, against 67.0 nA with the old ladder (`signoff sim signoff/strobe_ref.toml supply --corner fast`, with the ladder of 4e64a11 and of f6f9fd9). The rows that the ladder sets still hold on the new drivers at commit 4e64a11 (`signoff sim signoff/strobe_ref.toml supply channel model_dac --corner typical,slow,fast -j 2`): channel (worst error 0.21, 0.38 and -0.09 %FS at typical, slow and fast), model_dnl (0.025, 0.037 and 0.062 LSB), i_active (137.3 uA at typical) and carry (-0.112 to +0.128 LSB over 30 samples at typical in both ranges, `signoff sim signoff/strobe_ref.toml carry --corner typical --samples 30 -j 2`). The added devices take draws from the same fixed-seed sequence as the ladder's resistors, so the carry samples are not the ones of earlier runs.
