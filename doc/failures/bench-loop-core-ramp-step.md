# loop_core: phase margin moved with the step of the ramped operating point

## What failed

The AC benches took their operating point from ngspice's optran, a transient of a 100 us supply ramp, and linearised at the state that it left. loop_core's phase margin moved with optran's step although the node voltages did not. At typical, 100 ns steps gave 58.2 degrees against 60.3 with 10 ns (scratch runs of the core before Q1 became nine units), and the design review (third part, T1) found 44.7, 47.0 and 51.8 degrees at fs, 1.08 V, -40 C for steps of 100, 10 and 2 ns, with every node voltage equal within 2 uV. Every `op` and `ac` of these benches also went through ngspice's transient fallback, so signoff noted the operating point of loop_core, loop_buf, psrr and noise as converged only by that fallback.

## Fix

The four benches now take their small-signal figures at a DC operating point. Each is a command bench, benches/small_signal.tcl, around its own plain deck:

- The deck's supplies are PWL ramps from 0 to VDD in 100 us that also carry a DC value of VDD.
- A first run replaces the deck's control section with a transient of the ramp with `uic`, which needs no operating point, and `wrnodev` writes every node voltage at 120 us, in the awake state.
- The second run is the deck itself, with those voltages as `.nodeset` lines. Its `op`, `ac` and `noise` converge from them by Newton iteration or by gmin stepping. A run whose log shows the transient fallback is refused, and so is one in which any main net (VDD, VBG, VA, VB, GATE, IBN, bgr_opamp's N1 and OUT, refbuf's OUT1, VREF and VTH, those the deck has) differs from the ramp's end by more than 1 mV.

The nodesets hold every node, the npn models' thermal nodes included. At ff, 1.32 V, 85 C that start still failed in loop_core, because ngspice starts each npn's junctions at its critical voltage, whose dissipation carries the thermal node away (doc/failures/bench-nodeset-convergence.md). A second start without nodesets on the thermal nodes converges there, so the bench tries it when the first fails, and prints which start it used (dc_start).

loop_core ramps in 10 ns steps. With 100 ns steps the ramp itself stopped with "Timestep too small" in the start-up's replica npn, at 51 us at typical (and at 36 us at ff, 1.32 V, 85 C with wcs resistors and npn, on the deck before this one). psrr, loop_buf and noise ramp in 100 ns steps, and in `make crossed` loop_buf's ramp stopped the same way at ss, 1.08 V, -40 C with bcs resistors and npn, gain 1, at 60 us in an npn of the bandgap. The ramp only has to reach the awake state, so the bench now runs it again with a tenth of the step when it stops, and prints the step it used (ramp_step_ns). That case then gave 85.0 degrees with 10 ns steps.

## Check against the ramp's step

| Bench | Corner | 10 ns | 100 ns |
|---|---|---|---|
| loop_core, phase margin (deg) | fs, 1.08 V, -40 C | 70.321 | 70.321 |
| psrr, VTH at 10 kHz (dB) | typical | 53.165 | 53.165 |
| psrr, VTH at 10 kHz (dB) | fs, 1.08 V, -40 C | 52.781 | 52.781 |

These are from `signoff sim signoff/crossed.toml loop_core psrr --corner typical,fs_cold` and the same command on a scratch copy of the configuration with the two ramp steps exchanged, on the circuit of commit 1063937 with the benches as committed after it. Every figure agreed to the digits printed, and every operating point agreed with its ramp's end within the 1 mV check (op_shift_uv printed 0 to three decimals).
