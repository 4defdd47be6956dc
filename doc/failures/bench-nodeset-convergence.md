# AC benches: operating point from nodesets failed at hot and fast corners

## What failed

loop_core was first given nodesets on 22 nets (GATE, OUT, VA, VB, VBG, IBN, the Q2 node, seven more of the core and op-amp, and eight of the start-up). Typical, slow and the cold crossed corners converged by Newton iteration, but three corners did not:

- At sf, 1.32 V, 85 C ngspice printed "The temperature limiting function received NaN", and gmin stepping, source stepping and the transient fallback all failed. The npn models' thermal nodes are free in the first iteration, and the junction voltages that ngspice starts each npn at dissipate enough to overflow their temperature.
- At ff, 1.08 V, 85 C and at ff, 1.32 V, 85 C Newton iteration failed and gmin stepping failed or succeeded depending on which nets were held. A scratch run with the KLU solver named the cause: "singular matrix: check node xamp.ls", the node between the op-amp's load string and its enable switch.
- Where every method failed, the transient fallback ran. It found the zero-current state (VBG of -0.2 uV at ff, 1.08 V, 85 C) or no operating point at all, so no figure was printed.

An operating point that did converge at ff, 1.08 V, 85 C matched the ramp's end within 0.1 uV at every node, internal device nodes included, so the nodesets were right and the start of the iteration was the problem. These runs were of commits 6a8a94c and 27e2603 and of the uncommitted deck before them.

## Fix

loop_core now holds 44 nets, every net of bgr_core, bgr_opamp and bgr_startup except the pins that the bench drives and the taps of the resistor strings, and it holds the 99 thermal nodes of the npn units at ambient to begin with. With these, loop_core converged at all 11 corners without the transient fallback: by Newton iteration at nine, and by gmin stepping at ff, 1.32 V, 85 C and ff, 1.08 V, 85 C (commit ece7b28).

psrr, loop_buf and noise simulate the extracted bandgap, whose npn instances are renumbered by each extraction, so they hold only the main nets of the bandgap and the buffer (27). They converged by gmin stepping at every corner that they run, with no transient fallback (commit 33fedee).

## What failed next, and the fix that stands

After CC grew to 2 pF and the bench's loads were taken from the redrawn bandgap, the same 44 nets and thermal nodes failed at ff, 1.32 V, 85 C (every stepping and the transient fallback), and without the thermal nodesets ff, 1.08 V, 85 C failed instead. A scratch run with the npn models' self-heating switched off converged at once, so the thermal nodes are the cause: ngspice starts each npn13G2 at its critical junction voltage, about 1 V, and 99 units dissipating at that bias overflow their temperature before the iteration settles.

The four small-signal benches now take every node voltage at the ramp's end with `wrnodev` and hold them all as nodesets (benches/small_signal.tcl). That start converged by Newton iteration at ten of the eleven corners of loop_core and at every corner of psrr, loop_buf and noise. At ff, 1.32 V, 85 C loop_core converges from a second start with the thermal nodes left free, which the bench tries when the first fails, and which it reports as dc_start = 2. A start counts only if no transient fallback was taken and VBG is within 1 mV of the ramp's end.

## What the refused first start at ff is

At ff, 1.32 V, 85 C the first start of loop_core is refused because it lands on the zero-current state. Newton iteration, both gmin steppings and source stepping fail from the full nodesets, and ngspice's transient fallback then solves the circuit with every PWL supply at its time-0 value of 0 V. Until small_signal.tcl compared the main nets right after op, the deck ran on into its AC analyses at that state, and the log named only the failed `meas ugf`.

The bench now checks VDD, VBG, VA, VB, GATE, IBN, bgr_opamp's N1 and OUT, and for the channel decks VREF, VTH and refbuf's OUT1, each against the ramp's end within 1 mV, right after op, and ends the run there when one is off. `signoff sim signoff/strobe_ref.toml loop_core --corner fast` at commit 05eb9b5 logs the first start as "the operating point fell back to a transient; operating point is the zero-current state: VDD 0 V against 1.32 V at the ramp's end, VBG -7.843e-08 V against 0.3984 V at the ramp's end, ... GATE 0.01115 V against 0.7746 V at the ramp's end, ...", and the second start converges with pm_deg 63.9155, as before the change.

