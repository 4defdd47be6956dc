# loop_core: phase margin moved with the step of the ramped operating point

## What failed

The AC benches took their operating point from ngspice's optran, a transient of a 100 us supply ramp, and linearised at the state that it left. loop_core's phase margin moved with optran's step although the node voltages did not. At typical, 100 ns steps gave 58.2 degrees against 60.3 with 10 ns (scratch runs of the core before Q1 became nine units), and the design review (third part, T1) found 44.7, 47.0 and 51.8 degrees at fs, 1.08 V, -40 C for steps of 100, 10 and 2 ns, with every node voltage equal within 2 uV. Every `op` and `ac` of these benches also went through ngspice's transient fallback, so signoff noted the operating point of loop_core, loop_buf, psrr and noise as converged only by that fallback.

## Fix

The four benches now take their small-signal figures at a DC operating point:

- The supplies are PWL ramps from 0 to VDD in 100 us that also carry a DC value of VDD.
- A transient of the ramp with `uic` needs no operating point and ends at 120 us in the awake state.
- The final voltages of the loop's nets are copied with `alterparam` into the parameters of `.nodeset` lines, and the circuit is reset.
- `op`, `ac` and `noise` then converge from the nodesets, by Newton iteration or by gmin stepping, and never by the transient fallback.

Each bench prints a figure only when its output is within 10% of the awake value and the operating point is within 1 mV of the ramp's end. In every run below the two agreed within 0.5 uV. After `reset` the plot names keep counting, so the loop benches take their vectors from the plots named by `$curplot`.

loop_core runs its ramp in 10 ns steps. At ff, 1.32 V, 85 C with wcs resistors and npn, 100 ns steps stopped the ramp at 36 us with "Timestep too small" in the start-up's replica npn. psrr, loop_buf and noise keep 100 ns steps.

## Check against the ramp's step

| Bench | Corner | 10 ns | 100 ns |
|---|---|---|---|
| loop_core, phase margin (deg) | typical | 59.26 | 59.26 |
| loop_core, phase margin (deg) | fs, 1.08 V, -40 C | 56.06 | 56.06 |
| psrr, VTH at 10 kHz (dB) | typical | 53.74 | 53.74 |
| loop_buf, gain 1 / 2 (deg) | typical | 83.26 / 67.96 | 83.26 / 67.96 |
| noise, 1 kHz to 1 MHz (mVrms) | typical | 0.280 | 0.280 |

The 10 ns loop_core figures are from `signoff sim signoff/strobe_ref.toml loop_core --corner typical` and `signoff sim signoff/crossed.toml loop_core --corner fs_cold` on commit ece7b28, and the 100 ns ones from the same commands with `ramp_step` set to 100n in the deck. The psrr, loop_buf and noise figures are from `signoff sim signoff/strobe_ref.toml psrr loop_buf noise --corner typical` on commit 33fedee (100 ns) and on the same decks with `ramp_step` set to 10n. Every figure agreed to the digits printed.
