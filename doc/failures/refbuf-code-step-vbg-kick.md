# refbuf: a full-scale code step kicks VBG through the input device

## What failed

With refbuf and dac_r2r simulated from their extraction and refbuf's output source at seven units, the codestep bench's step from code 0 to 255 in the 0.8 V range settled in 0.2287 us at fast and 0.2159 us at slow (`signoff sim signoff/strobe_ref.toml codestep --corner fast,slow` at 006b39b), over the code_step row's 0.2 us. The same step took 0.173 us at fast on the schematic refbuf with its old source of ten units and the schematic ladder.

## Cause

All eight legs switch from VSS to VREF together and draw their nodes' charge from VREF, which falls from 0.798 to 0.374 V within a few nanoseconds. refbuf's inverting input follows it down, the pair's tail falls with it, and the input device M2 (40/1 um) couples the tail's swing through its gate capacitance into VIN. The bandgap's output is a high-impedance node, so VBG falls by 21 mV and is still 1.9 mV low 150 ns later, and refbuf passes that on to VREF at twice its size. VTH then undershoots its band at 186 ns and re-enters it at 229 ns.

## Fix

None kept. A 0.5 pF or 1 pF filter capacitor on refbuf's input, behind 25 kOhm, holds VIN through the kick and brings every step under 0.17 us, but the bandgap must charge it on every wake, which slows the wake at slow by 0.10 to 0.27 us. A reservoir of 2 pF on VREF, or a 0.2 pF filter, made the step slower (doc/attempts/code_step-1.md to -3.md). The row stays on the pending list with its best figure.
