# code_step, attempt 3

A smaller filter capacitor, to keep attempt 2's shielding with less load on the bandgap: 25 kOhm and 0.2 pF between VBG and refbuf's VIN, in scratch copies of the runs of 006b39b.

| Run | Result |
|---|---|
| code step, fast, gain 2 | 0.2359 us (0.2287 without the filter) |
| code step, slow, gain 2 | 0.2245 us (0.2159 without) |
| wake from sleep, slow, gain 1 | 1.0867 us (1.0744 without) |

With 0.2 pF VIN moves with the kick almost as far as without the filter, and the resistor then delays VBG's recovery, so the step settles later than without it.

Verdict: not adopted. The code step in the 0.8 V range stays at 0.2287 us at fast and 0.2159 us at slow, on the pending list. Ways not tried: an input device with less gate capacitance (it sets refbuf's offset, which the function and drift rows rest on), a cascode between the pair's tail and the input device, or a faster buffer, which would take back part of the current cut.
