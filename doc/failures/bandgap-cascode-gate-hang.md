# bandgap: cascode gate with no pull-down of its own

## What failed

The sink below the cascode gate VC was mirrored from IBN, and IBN is the drain of the cascoded fourth leg, so VC could only be pulled down once the cascode it biases was conducting. When the core woke, D3 and D4 rose to VDD with the cascodes off and carried VC up through the cascodes' gate capacitance. In a scratch copy of the wake deck at slow (ss, 1.08 V, -40 C, from the sleep state) with the earlier netlists, VC sat at 0.72 V, IBN at 0.2 V and VBG near zero until 1.3 us, although GATE and VA had settled by 0.36 us. The 1.28 us wake-up at slow was this wait, not the start-up.

An early version of the replica bias kept the IBN-mirrored sink. With the cascodes at L 1 um it settled in a state with VC at 0.86 V, VBG at 0 V and IBN off in a scratch operating point at ss, -40 C.

## Fix

MNS is now mirrored from MND, which is fed by its own mirror leg (MP6) from GATE, so VC is pulled down as soon as the core conducts. VBG follows VA within 0.1 us of the enable edge, and the wake-up at slow is 0.72 us (gain 2) and 0.71 us (gain 1).
