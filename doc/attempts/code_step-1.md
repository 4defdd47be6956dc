# code_step, attempt 1

The code_step row (VTH within 0.4% of VREF of its new value at most 0.2 us after a code step) missed in the 0.8 V range once refbuf and dac_r2r ran from their extraction with refbuf's output source cut to seven units. `signoff sim signoff/strobe_ref.toml codestep --corner fast,slow` at 006b39b gave 0.2287 us at fast and 0.2159 us at slow, both on the step from code 0 to 255. The 0.4 V range gave 0.105 and 0.130 us.

At fast, gain 2, the step from 0 to 255 charges the nodes of all eight legs from VREF at once. VREF falls from 0.798 to 0.374 V within a few nanoseconds and overshoots to 0.875 V at 66 ns. The dip swings refbuf's tail, which couples through the input device's gate capacitance into VIN, and VBG falls to 0.378 V (21 mV) and is still 1.9 mV low at 150 ns. VREF follows it at twice that, and VTH leaves its band at 186 ns (0.7891 V against 0.7951 V) and comes back at 229 ns.

Change: a reservoir on VREF, 2 pF from refbuf's output to VSS, in a scratch copy of the fast, gain 2 run (the capacitor added to run.sp beside the channel).

Result: 0.2497 us at fast, gain 2, worse than without it. The reservoir holds VREF's dip to 0.617 V and VBG's to 0.384 V, but it slows refbuf's recovery by more than it saves.

Verdict: not adopted.
