# Crossed corners

The locked corners put slow NMOS with slow PMOS, low supply with cold and fast with hot. We also ran each block's shortest bench at the corners below, which the specification's ranges allow but the locked corners do not cross. They are defined in signoff/crossed.toml and run by `make crossed` outside CI. Every figure here is from that run on 2026-12-21 at commit fe05a6b (`make crossed RECORD_JOBS=8`, record build/records/crossed.txt), on the start-up as revised for bounded overshoot, with the bandgap simulated from its extraction, loop_core on its parts' schematics with the extraction's wiring loads, and the other blocks from their schematics.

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
| sf_cold | 0.3994 | 69.7 | 3.49 | 56.6 | 9.3 | 2.6 / 7.5 |
| fs_cold | 0.3994 | 71.6 | 3.83 | 52.7 | 9.3 | 3.0 / 10.5 |
| sf_hot | 0.3997 | 66.5 | 1.39 | 53.9 | 9.3 | 2.6 / 7.5 |
| fs_hot | 0.3997 | 69.0 | 1.49 | 52.9 | 9.3 | 3.0 / 10.5 |
| ff_low | 0.3979 | no figure | no figure | 51.8 | 5.8 | 1.0 / 5.9 |
| ss_high | 0.4012 | 74.3 | 3.48 | 52.0 | 20.2 | 4.5 / 12.4 |
| ss_bcs | 0.3981 | 75.9 | 2.84 | 52.5 | 15.5 | 5.1 / 17.6 |
| ff_wcs | 0.4027 | 65.9 | 1.76 | 55.8 | 29.9 | 0.3 / 4.1 |
| sf_mix | 0.4011 | 63.4 | 3.85 | 57.4 | 22.9 | 2.2 / 6.5 |
| fs_mix | 0.4011 | 64.3 | 4.26 | 54.9 | 23.6 | 2.6 / 8.6 |

The tc bench sets the supply to 1.2 V and sweeps the temperature itself, so the two sf corners give the same figure, and so do the two fs corners. Every loop_core, psrr and loop_buf figure is taken at a DC operating point (benches/small_signal.tcl). The core loop's margin is lowest at sf_mix, 63.4 degrees, and highest at ss_bcs, 75.9.

## Channel

| Corner | wake, gain 1 / 2 (us) | VTH peak over final from sleep, gain 1 / 2 | pm_buffer, gain 1 / 2 (deg) | buffer crossover, gain 1 / 2 (MHz) | carry, gain 1 / 2 (LSB) | rout at gain 2 (Ohm) |
|---|---|---|---|---|---|---|
| sf_cold | 0.78 / 0.79 | 1.019 / 1.022 | 85.7 / 66.8 | 10.7 / 5.2 | -0.024 / +0.010 | 26.1 |
| fs_cold | 0.81 / 0.82 | 1.007 / 1.009 | 87.3 / 67.7 | 10.9 / 5.3 | -0.002 / -0.017 | 21.2 |
| sf_hot | 1.08 / 1.09 | 1.045 / 1.045 | 80.2 / 67.3 | 8.2 / 4.2 | +0.005 / +0.044 | 36.5 |
| fs_hot | 1.01 / 1.02 | 1.029 / 1.029 | 80.9 / 67.9 | 8.2 / 4.2 | +0.006 / +0.025 | 30.9 |
| ff_low | 0.91 / 0.92 | 1.028 / 1.029 | 76.0 / 64.9 | 9.2 / 4.6 | -0.077 / -0.008 | 32.7 |
| ss_high | 0.80 / 0.82 | 1.095 / 1.023 | 91.3 / 69.5 | 10.1 / 4.8 | +0.066 / +0.025 | 24.7 |
| ss_bcs | 1.21 / 1.22 | 1.001 / 1.002 | 85.5 / 69.4 | 10.3 / 5.0 | -0.065 / -0.075 | 24.4 |
| ff_wcs | 0.86 / 0.86 | 1.150 / 1.164 | 80.2 / 64.8 | 8.6 / 4.4 | +0.024 / +0.058 | 32.6 |
| sf_mix | 0.70 / 0.76 | 1.217 / 1.192 | 85.3 / 64.4 | 11.0 / 5.3 | -0.005 / +0.027 | 26.9 |
| fs_mix | 0.73 / 0.74 | 1.226 / 1.200 | 86.9 / 65.5 | 11.2 / 5.4 | +0.015 / +0.004 | 21.9 |

The wake-up figure is the worse of the two starts (from the sleep state, and from every node at the opposite rail), and it is the start from sleep everywhere but ss_high in the 0.4 V range, where the two starts are 6 ns apart. The slowest is ss_bcs, 1.22 us in the 0.8 V range, where the capacitors at wcs make CA large against the Q2 node and VA lags. The peak ratio is from the start from sleep, because the other start begins with VTH held at VDD. carry is without mismatch.

## Toggle at the mixed corners

The toggle bench woke the bandgap four times (first, and after sleeps of 20 ns, 200 ns and 1 us), with PRE and without, at sf_mix and fs_mix.

| Corner | Netlist | Worst settling to 0.1%, with / without PRE (us) | Peak over final, with / without PRE |
|---|---|---|---|
| sf_mix | extracted | 0.82 / 0.83 | 1.270 / 1.250 |
| fs_mix | extracted | 0.79 / 0.80 | 1.290 / 1.268 |
| sf_mix | schematic | 1.93 / 1.95 | 1.010 / 1.010 |
| fs_mix | schematic | 1.93 / 1.96 | 1.000 / 1.000 |

On the extraction these are the rows of signoff/crossed.toml. On the schematic no wake oscillates or re-arms (the case of V1 in doc/design_review.rst), but the first wake and those after 200 ns and 1 us take 1.91 to 1.96 us, and the one after 20 ns 1.38 to 1.46 us, over the 1.2 us that the rows hold the drawn bandgap to. VBG creeps from 0.1 V to 0.27 V for about 1.2 us before the detector releases. The schematic lacks the drawn wiring's capacitance, against which CA is sized. A copy of the schematic run at fs_mix with PRE, with the extracted totals added as capacitors to VSS (VE2 436 fF, GATE 230 fF, VA 178 fF, VB 77 fF), settled every wake within 0.73 us and peaked at 1.202, so the slow wake comes from that missing capacitance. The drawn bandgap is the one that ships, and every bench of the channel simulates it.

## What failed

loop_core at ff_low gave no figure: with the ramp's end as nodesets, and again without the thermal nodes, the operating point fell back to a transient, which landed on the zero-current state in the first start and stopped on "timestep too small" in the second. The plain op of the bandgap alone also falls back at ff, 85 C (doc/failures/bench-plain-op.md). No other crossing failed, and loop_core at ff_low was not run again.

The psrr, tc and pm_core rows at fs_cold are kept as the project's rows psrr_fs_cold, tc_fs and pm_core_fs_cold in signoff/crossed.toml, which CI runs.
