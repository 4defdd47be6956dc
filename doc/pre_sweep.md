# PRE-width sweep

This record was made on the start-up before its revision for bounded overshoot (commit 66e2e5c and after) and has not been run again on the present one, whose weak kick is armed within about 20 ns of the enable edge with or without PRE (the toggle bench holds both cases).

PRE arms the start-up's sink, and only the detector ends it, so the wake-up must not depend much on how long PRE stays high. `make pre_sweep` runs the wake bench with PRE of 0.3, 0.5 and 1 us at the three corners, in both ranges, with the bandgap simulated from its extraction. The figures below are from that run on 2026-12-20 at commit 6f45889 (`make pre_sweep RECORD_JOBS=7`, record: build/records/pre_sweep.txt), the circuit of the revised bandgap. Each is the wake-up time from the EN edge to VTH within 0.4% of its final value, for the start from sleep and, after the slash, for the start with every node at the opposite rail.

| Corner | Range | PRE 0.3 us | PRE 0.5 us | PRE 1 us |
|---|---|---|---|---|
| typical | 0.4 V | 0.518 / 0.582 | 0.541 / 0.568 | 0.520 / 0.581 |
| typical | 0.8 V | 0.526 / 0.590 | 0.547 / 0.573 | 0.528 / 0.588 |
| slow | 0.4 V | 0.708 / 0.616 | 0.699 / 0.596 | 0.704 / 0.615 |
| slow | 0.8 V | 0.718 / 0.626 | 0.709 / 0.607 | 0.714 / 0.625 |
| fast | 0.4 V | 0.488 / 0.556 | 0.544 / 0.549 | 0.488 / 0.556 |
| fast | 0.8 V | 0.497 / 0.565 | 0.569 / 0.556 | 0.496 / 0.564 |

The widths agree within 21 ns at typical and slow. At fast the start from sleep is 56 ns (0.4 V range) and 72 ns (0.8 V range) later with a 0.5 us PRE, because PRE then falls just as VTH enters its 0.4% band, and its kick takes VTH out of the band again for that long. The worst wake-up over the sweep is 0.718 us (slow, 0.8 V range, PRE 0.3 us), within the 2 us limit.

With a 1 us PRE the channel has settled before PRE falls, and the fall then moves VTH by at most 0.38% (fast, 0.4 V range), read from the same runs as the largest change of VTH from its final value in the 0.2 us after PRE falls:

| Corner | 0.4 V range | 0.8 V range |
|---|---|---|
| typical | 0.35% | 0.25% |
| slow | 0.32% | 0.23% |
| fast | 0.38% | 0.29% |

The kick is what PRE's own edge still couples into the drawn bandgap after the detector has released. Before the fixes in doc/failures/layout-pre-coupling.md it moved VTH out of the 0.4% band, and the wake-up at slow was 0.72 us with a 0.3 us PRE against 1.09 us with a 1 us PRE. Before the bandgap's revision (Q1 as nine units, CC at 2 pF) the widths agreed within 11 ns and the kick was at most 0.32% (run at commit 96b6b6e).
