# bandgap: sleep clamp on the op-amp tail

## What failed

bgr_opamp first had a short-channel NMOS that pulled its tail node to VSS in power-down. With the inputs at VSS and the first-stage nodes pulled to VDD, the clamp left the long-channel input pair (W 4u, L 1u) with its full supply across it and VGS = 0. The pair's threshold is about 0.2 V, so it leaked 118 nA at ff, 1.32 V and 85 C, against a 50 nA target for the op-amp.

## Fix

The clamp was removed. The tail node now sits above the off tail source and its short-channel switch, so the only path is through the stacked switch. Power-down current of the op-amp fell to 3.4 nA at the same corner. The tail node has no held level in sleep, but it settles within a few nanoseconds of the tail current starting.
