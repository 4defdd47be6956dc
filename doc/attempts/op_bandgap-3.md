# op_bandgap, attempt 3

Change: more nets. The core's VE2 and replica node at slow values, with and without other core and op-amp nets (17 sets), the start-up's floor strings (FA, FB, FC, TT, TU, TS, BS) at slow values, and, at fast only, a nodeset on every one of the 318 nodes of the fast reference ramp's end at its own value.

Figure: 7 of the 17 sets with VE2 and the replica node converged at fast, and each of the 7 fell back at slow. The floor strings kept typical and slow and fell back at fast. With every node set to its own fast value the op still needed gmin stepping at fast. In the fast logs read, the first Newton attempt fails with the npn13G2 card's "temperature limiting function received NaN".

Verdict: missed. No constant nodeset converged at all three corners, and a change to the circuit was not tried. The row stays on signoff/pending with op_bandgap 1, 1 and 0 at typical, slow and fast (doc/failures/bench-plain-op.md).
