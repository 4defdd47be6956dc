# Crossed corners

The locked corners put slow NMOS with slow PMOS, low supply with cold and fast with hot. We also ran each block's shortest bench at the corners below, which the specification's ranges allow but the locked corners do not cross. They are defined in signoff/crossed.toml and run by `make crossed` outside CI. Every figure here is from that run on 2026-12-21 at commit 4e0bf5f (`make crossed`, six jobs, record build/records/crossed.txt), with the bandgap, refbuf and dac_r2r simulated from their extraction, loop_core on the bandgap parts' schematics with the extraction's wiring loads, and the comparator load from its schematic. Its circuits and layout are those of the clean-clone CI run of 096ba06.

| Corner | MOS | Supply (V) | Temperature (C) | Resistors, capacitors, npn |
|---|---|---|---|---|
| sf_cold | sf | 1.08 | -40 | typical |
| fs_cold | fs | 1.08 | -40 | typical |
| sf_hot | sf | 1.32 | 85 | typical |
| fs_hot | fs | 1.32 | 85 | typical |
| ff_low | ff | 1.08 | 85 | bcs |
| ss_high | ss | 1.32 | -40 | wcs |
| ss_bcs | ss | 1.08 | -40 | bcs resistors and npn, wcs capacitors |
| ff_wcs | ff | 1.32 | 85 | wcs resistors and npn, bcs capacitors |
| sf_mix | sf | 1.08 | -40 | wcs resistors and npn, bcs capacitors |
| fs_mix | fs | 1.08 | -40 | wcs resistors and npn, bcs capacitors |

## Bandgap

| Corner | startup_step VBG (V) | pm_core (deg) | core loop crossover (MHz) | psrr (dB) | tc at 1.2 V (ppm/C) | R4 drain less VA, -40 / 85 C (mV) |
|---|---|---|---|---|---|---|
| sf_cold | 0.3994 | 69.7 | 3.49 | 57.3 | 8.2 | 2.6 / 7.5 |
| fs_cold | 0.3994 | 71.6 | 3.83 | 53.2 | 8.2 | 3.0 / 10.5 |
| sf_hot | 0.3997 | 66.5 | 1.39 | 54.0 | 8.2 | 2.6 / 7.5 |
| fs_hot | 0.3997 | 69.0 | 1.49 | 52.9 | 8.2 | 3.0 / 10.5 |
| ff_low | 0.3979 | no figure | no figure | 52.0 | 7.1 | 1.0 / 5.9 |
| ss_high | 0.4012 | 74.3 | 3.48 | 52.1 | 18.4 | 4.5 / 12.4 |
| ss_bcs | 0.3981 | 75.9 | 2.84 | 53.3 | 17.6 | 5.1 / 17.6 |
| ff_wcs | 0.4027 | 65.9 | 1.76 | 55.9 | 28.0 | 0.3 / 4.1 |
| sf_mix | 0.4011 | 63.4 | 3.85 | 58.2 | 20.8 | 2.2 / 6.5 |
| fs_mix | 0.4011 | 64.3 | 4.26 | 55.6 | 21.7 | 2.6 / 8.6 |

The tc bench sets the supply to 1.2 V and sweeps the temperature itself, so the two sf corners give the same figure, and so do the two fs corners. Every loop_core, psrr and loop_buf figure is taken at a DC operating point (benches/small_signal.tcl). The core loop's margin is lowest at sf_mix, 63.4 degrees, and highest at ss_bcs, 75.9. The drift is highest at ff_wcs, 28.0 ppm/C.

## Channel

| Corner | wake, gain 1 / 2 (us) | VTH peak over final from sleep, gain 1 / 2 | pm_buffer, gain 1 / 2 (deg) | buffer crossover, gain 1 / 2 (MHz) | carry, gain 1 / 2 (LSB) | rout at gain 2 (Ohm) |
|---|---|---|---|---|---|---|
| sf_cold | 0.78 / 0.81 | 1.018 / 1.017 | 77.6 / 64.0 | 7.9 / 3.8 | -0.023 / +0.012 | 28.2 |
| fs_cold | 0.81 / 0.77 | 1.006 / 1.005 | 79.6 / 65.0 | 8.3 / 4.0 | -0.002 / -0.016 | 22.5 |
| sf_hot | 1.09 / 1.10 | 1.045 / 1.044 | 73.8 / 65.4 | 6.1 / 3.1 | +0.006 / +0.046 | 38.0 |
| fs_hot | 1.01 / 1.03 | 1.029 / 1.029 | 74.6 / 65.7 | 6.3 / 3.2 | +0.007 / +0.027 | 33.0 |
| ff_low | 0.92 / 0.93 | 1.028 / 1.029 | 70.2 / 63.0 | 7.1 / 3.6 | -0.077 / -0.004 | 37.0 |
| ss_high | 0.81 / 0.84 | 1.020 / 1.014 | 82.2 / 66.5 | 7.2 / 3.5 | +0.066 / +0.027 | 26.7 |
| ss_bcs | 1.22 / 1.24 | 1.001 / 1.001 | 77.8 / 66.3 | 7.5 / 3.7 | -0.063 / -0.073 | 26.6 |
| ff_wcs | 0.86 / 0.87 | 1.157 / 1.136 | 73.5 / 62.8 | 6.6 / 3.4 | +0.024 / +0.061 | 37.3 |
| sf_mix | 0.71 / 0.73 | 1.202 / 1.152 | 76.7 / 61.8 | 8.1 / 3.9 | -0.004 / +0.030 | 29.1 |
| fs_mix | 0.73 / 0.71 | 1.213 / 1.153 | 78.7 / 62.8 | 8.5 / 4.1 | +0.015 / +0.005 | 23.2 |

The wake-up figure is the worse of the two starts (from the sleep state, and from every node at the opposite rail), and it is the start from sleep at every crossing. The slowest is ss_bcs, 1.24 us in the 0.8 V range, where the capacitors at wcs make CA large against the Q2 node and VA lags. The peak ratio is from the start from sleep, because the other start begins with VTH held at VDD. pm_buffer is at code 85. carry is without mismatch, and rout, refbuf's output resistance at gain 2 from the carry bench, is highest at sf_hot, 38.0 Ohm, against the 50 Ohm that the ladder's matching allows.

## Toggle at the mixed corners

The toggle bench woke the bandgap four times (first, and after sleeps of 20 ns, 200 ns and 1 us), with PRE and without, at sf_mix and fs_mix.

| Corner | Netlist | Worst settling to 0.1%, with / without PRE (us) | Peak over final, with / without PRE |
|---|---|---|---|
| sf_mix | extracted | 0.82 / 0.83 | 1.270 / 1.250 |
| fs_mix | extracted | 0.79 / 0.80 | 1.290 / 1.268 |
| sf_mix | schematic | 1.93 / 1.95 | 1.010 / 1.010 |
| fs_mix | schematic | 1.93 / 1.96 | 1.000 / 1.000 |

These are the same to the digits shown as in the run of fe05a6b, because the toggle bench holds the bandgap alone.

On the extraction these are the rows of signoff/crossed.toml. On the schematic no wake oscillates or re-arms (the case of V1 in doc/design_review.rst), but the first wake and those after 200 ns and 1 us take 1.91 to 1.96 us, and the one after 20 ns 1.38 to 1.46 us, over the 1.2 us that the rows hold the drawn bandgap to. VBG creeps from 0.1 V to 0.27 V for about 1.2 us before the detector releases. The schematic lacks the drawn wiring's capacitance, against which CA is sized. A copy of the schematic run at fs_mix with PRE, with the extracted totals added as capacitors to VSS (VE2 436 fF, GATE 230 fF, VA 178 fF, VB 77 fF), settled every wake within 0.73 us and peaked at 1.202, so the slow wake comes from that missing capacitance. The drawn bandgap is the one that ships, and every bench of the channel simulates it.

## What failed

loop_core at ff_low gave no figure: with the ramp's end as nodesets, and again without the thermal nodes, the operating point fell back to a transient, which landed on the zero-current state in the first start and stopped on "timestep too small" in the second. The plain op of the bandgap alone also falls back at ff, 85 C (doc/failures/bench-plain-op.md). No other crossing failed, and loop_core at ff_low was not run again. The same crossing failed in the same way in the run of fe05a6b.

The psrr, tc and pm_core rows at fs_cold are kept as the project's rows psrr_fs_cold, tc_fs and pm_core_fs_cold in signoff/crossed.toml, which CI runs.
