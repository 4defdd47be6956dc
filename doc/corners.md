# Crossed corners

This record was made on the bandgap before its start-up was revised for bounded overshoot (commit 66e2e5c and after), and `make crossed` has not been run again since; the mixed corners sf_mix and fs_mix, which it now covers, are held in CI by the rows of signoff/crossed.toml instead.

The locked corners put slow NMOS with slow PMOS, low supply with cold and fast with hot. We also ran each block's shortest bench at the corners below, which the specification's ranges allow but the locked corners do not cross. They are defined in signoff/crossed.toml and run by `make crossed` outside CI. Every figure here is from that run on 2026-12-20, at commit f3e5d66 (`make crossed RECORD_JOBS=4`), with the bandgap simulated from its extraction, loop_core on its parts' schematics with the extraction's wiring loads, and the other blocks from their schematics (the record is build/records/crossed.txt).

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

## Bandgap

| Corner | startup_step VBG (V) | pm_core (deg) | core loop crossover (MHz) | psrr (dB) | tc at 1.2 V (ppm/C) | R4 drain less VA, -40 / 85 C (mV) |
|---|---|---|---|---|---|---|
| sf_cold | 0.3994 | 68.5 | 3.48 | 56.5 | 9.3 | 2.6 / 7.5 |
| fs_cold | 0.3994 | 70.3 | 3.82 | 52.8 | 9.3 | 3.0 / 10.5 |
| sf_hot | 0.3997 | 65.8 | 1.39 | 54.0 | 9.3 | 2.6 / 7.5 |
| fs_hot | 0.3997 | 68.4 | 1.49 | 52.9 | 9.3 | 3.0 / 10.5 |
| ff_low | 0.3979 | 64.2 | 1.68 | 51.7 | 5.8 | 1.0 / 5.9 |
| ss_high | 0.4012 | 72.9 | 3.47 | 52.0 | 20.2 | 4.5 / 12.4 |
| ss_bcs | 0.3981 | 74.8 | 2.84 | 52.5 | 15.5 | 5.1 / 17.6 |
| ff_wcs | 0.4027 | 65.2 | 1.76 | 55.4 | 29.8 | 0.3 / 4.1 |

The tc bench sets the supply to 1.2 V and sweeps the temperature itself, so the two sf corners give the same figure, and so do the two fs corners. Every loop_core, psrr and loop_buf figure is taken at a DC operating point (benches/small_signal.tcl). The core loop's margin is lowest at ff_low, 64.2 degrees, and highest at ss_bcs, 74.8.

## Channel

| Corner | wake, gain 1 / 2 (us) | VTH peak over final from sleep, gain 1 / 2 | pm_buffer, gain 1 / 2 (deg) | buffer crossover, gain 1 / 2 (MHz) | carry, gain 1 / 2 (LSB) | rout at gain 2 (Ohm) |
|---|---|---|---|---|---|---|
| sf_cold | 0.55 / 0.57 | 1.94 / 1.34 | 85.1 / 66.5 | 10.7 / 5.2 | -0.024 / +0.010 | 26.1 |
| fs_cold | 0.53 / 0.54 | 1.65 / 1.34 | 86.6 / 67.5 | 10.9 / 5.3 | -0.002 / -0.017 | 21.2 |
| sf_hot | 0.63 / 0.64 | 2.70 / 1.63 | 79.8 / 67.1 | 8.2 / 4.2 | +0.005 / +0.044 | 36.5 |
| fs_hot | 0.64 / 0.65 | 2.42 / 1.63 | 80.5 / 67.7 | 8.2 / 4.2 | +0.006 / +0.025 | 30.9 |
| ff_low | 0.55 / 0.53 | 2.11 / 1.33 | 75.7 / 64.7 | 9.2 / 4.7 | -0.077 / -0.008 | 32.7 |
| ss_high | 0.65 / 0.66 | 2.01 / 1.63 | 90.5 / 69.3 | 10.1 / 4.8 | +0.066 / +0.025 | 24.7 |
| ss_bcs | 0.62 / 0.63 | 1.64 / 1.33 | see below / 69.2 | see below / 5.0 | -0.065 / -0.075 | 24.4 |
| ff_wcs | 0.63 / 0.64 | 2.78 / 1.62 | 79.7 / 64.5 | 8.6 / 4.4 | +0.024 / +0.058 | 32.6 |

The wake-up figure is the worse of the two starts (from the sleep state, and from every node at the opposite rail). The peak ratio is from the start from sleep, because the other start begins with VTH held at VDD. carry is without mismatch.

## What failed

loop_buf at ss_bcs, gain 1, gave no figure in this run: its supply ramp, in 100 ns steps, stopped at 60 us with "Timestep too small" in an npn of the bandgap. The bench now runs a stopped ramp again with a tenth of the step (doc/failures/bench-loop-core-ramp-step.md), and `signoff sim signoff/crossed.toml loop_buf --corner ss_bcs --at gain=1` on commit b8bc8d3 then gave 85.0 degrees and a crossover of 10.3 MHz, with the ramp in 10 ns steps. No other crossing was run again.

The psrr, tc and pm_core rows at fs_cold are kept as the project's rows psrr_fs_cold, tc_fs and pm_core_fs_cold in signoff/crossed.toml, which CI runs.
