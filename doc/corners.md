# Crossed corners

The locked corners put slow NMOS with slow PMOS, low supply with cold and fast with hot. We also ran each block's shortest bench at the corners below, which the specification's ranges allow but the locked corners do not cross. They are defined in signoff/crossed.toml and run by `make crossed` outside CI. Every figure here is from that run on 2026-12-20, at commit 50241c8, with the bandgap simulated from its extraction and the other blocks from their schematics (the record is build/records/crossed.txt).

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

| Corner | startup_step VBG (V) | pm_core (deg) | psrr (dB) | tc at 1.2 V (ppm/C) | R4 drain less VA, -40 / 85 C (mV) |
|---|---|---|---|---|---|
| sf_cold | 0.3996 | 48.1 | 63.0 | 9.9 | 0.9 / 3.9 |
| fs_cold | 0.3996 | 47.0 | 64.0 | 9.9 | 1.2 / 4.7 |
| sf_hot | 0.3999 | 59.1 | 55.1 | 9.9 | 0.9 / 3.9 |
| fs_hot | 0.3999 | 60.8 | 54.0 | 9.9 | 1.2 / 4.7 |
| ff_low | 0.3981 | 54.0 | 54.0 | 5.6 | -0.8 / 2.2 |
| ss_high | 0.4013 | 50.3 | 52.3 | 22.2 | 2.8 / 6.4 |
| ss_bcs | 0.3982 | 61.5 | 59.7 | 12.9 | 3.5 / 8.7 |
| ff_wcs | 0.4028 | 56.8 | 56.7 | 29.7 | -1.5 / 0.9 |

The tc bench sets the supply to 1.2 V and sweeps the temperature itself, so the two sf corners give the same figure, and so do the two fs corners.

## Channel

| Corner | wake, gain 1 / 2 (us) | pm_buffer, gain 1 / 2 (deg) | buffer UGF, gain 1 / 2 (MHz) | carry, gain 1 / 2 (LSB) | rout at gain 2 (Ohm) |
|---|---|---|---|---|---|
| sf_cold | 0.49 / 0.51 | 86.8 / 66.9 | 11.1 / 5.2 | -0.024 / +0.010 | 26.1 |
| fs_cold | 0.55 / 0.51 | 88.8 / 67.9 | 11.3 / 5.2 | -0.003 / -0.017 | 21.2 |
| sf_hot | 0.59 / 0.61 | 79.6 / 67.5 | 8.3 / 4.2 | +0.005 / +0.044 | 36.5 |
| fs_hot | 0.48 / 0.60 | 80.4 / 68.0 | 8.4 / 4.2 | +0.006 / +0.025 | 30.9 |
| ff_low | 0.53 / 0.58 | 75.2 / 65.1 | 9.3 / 4.7 | -0.077 / -0.008 | 32.7 |
| ss_high | 0.58 / 0.58 | 93.1 / 69.6 | 10.4 / 4.8 | +0.066 / +0.025 | 24.7 |
| ss_bcs | 0.57 / 0.52 | 86.2 / 69.5 | 10.5 / 5.0 | -0.065 / -0.075 | 24.4 |
| ff_wcs | 0.49 / 0.60 | 79.4 / 65.1 | 8.8 / 4.4 | +0.024 / +0.058 | 32.6 |

The wake-up figure is the worse of the two starts (from the sleep state, and from every node at the opposite rail). carry is without mismatch. It comes from the carry bench as it was at that commit, with four operating points from a ramped transient. The bench was then changed to one transient with the codes stepped, which is faster. The circuit did not change. The new bench gives -0.020 / -0.021 LSB at slow and -0.011 / +0.028 LSB at fast (gain 1 / 2, `signoff sim signoff/strobe_ref.toml carry --corner typical,slow,fast --at gain=1,2 --samples 0` on commit f989171), and the crossed corners were not run again with it.

## What failed

The first run of this record, on the design before the op-amp's held pull-up (commit db5a404), failed in three places. All three are mended, and the figures above are from the run after the fix.

- The wake-up at ss_high took 2.45 us (gain 2) and 2.28 us (gain 1), against the 2 us limit, in the case that starts with every node at the opposite rail. At ff_wcs the same case took 1.74 us. The op-amp's output stage held GATE against the start-up's sink (doc/failures/bandgap-opamp-output-holds-gate.md).
- carry at fs_cold gave no figure, because its operating-point transient, then ramped over 10 us, left the bandgap off. The bench now ramps over 50 us.
- tc gave no figure at any crossing: it probed the cascode drain by its schematic name, and the sleep operating point of the extracted channel did not converge at three crossings. The probe names the extracted net and every configuration sets rshunt to 1e12 Ohm.

The psrr and tc rows at fs_cold, where the first cut failed, are kept as the project's rows psrr_fs_cold and tc_fs in signoff/crossed.toml, which CI runs. The core loop's margin is lowest at the cold crossings with low supply (47.0 degrees at fs_cold, 48.1 at sf_cold), above the 45 degrees of the pm_core row.
