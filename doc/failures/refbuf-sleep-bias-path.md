# refbuf: sleep current through the bias clamp

In sleep the bias gate PBIAS is clamped to VDD so that every PMOS mirror is off. The first cut left the IBN mirror device (MNB) connected straight to PBIAS. With IBN still at its active level, MNB pulled 6 µA from VDD through the clamp, and the buffer drew 7 µA in sleep at typical.

The bandgap pulls IBN to VSS in sleep, but refbuf must not rely on that. A short-channel switch (MNBS, gate EN) now sits between PBIAS and the drain of MNB. It is placed at the drain, not the source, so that it does not degenerate the mirror. Sleep current is now below 1 nA at typical and 22 nA at ff, 1.32 V and 85 C.
