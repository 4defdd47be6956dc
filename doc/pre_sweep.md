# PRE-width sweep

PRE arms the start-up's sink, and only the detector ends it, so the wake-up must not depend on how long PRE stays high. `make pre_sweep` runs the wake bench with PRE of 0.3, 0.5 and 1 us at the three corners, in both ranges, with the bandgap simulated from its extraction. The figures below are from that run on 2026-12-20 at commit 96b6b6e (record: build/records/pre_sweep.txt). Each is the wake-up time from the EN edge to VTH within 0.4% of its final value, for the start from sleep and, after the slash, for the start with every node at the opposite rail.

| Corner | Range | PRE 0.3 us | PRE 0.5 us | PRE 1 us |
|---|---|---|---|---|
| typical | 0.4 V | 0.408 / 0.474 | 0.407 / 0.473 | 0.407 / 0.473 |
| typical | 0.8 V | 0.479 / 0.528 | 0.481 / 0.522 | 0.481 / 0.530 |
| slow | 0.4 V | 0.505 / 0.565 | 0.505 / 0.554 | 0.506 / 0.564 |
| slow | 0.8 V | 0.502 / 0.564 | 0.503 / 0.560 | 0.503 / 0.564 |
| fast | 0.4 V | 0.453 / 0.495 | 0.458 / 0.496 | 0.458 / 0.496 |
| fast | 0.8 V | 0.492 / 0.530 | 0.494 / 0.527 | 0.494 / 0.530 |

The widths agree within 11 ns everywhere. With a 1 us PRE the channel has settled before PRE falls, and the fall then moves VTH by at most 0.32% (typical, 0.4 V range) for about 0.1 us, read from the same runs as the largest change of VTH in the 0.2 us after PRE falls:

| Corner | 0.4 V range | 0.8 V range |
|---|---|---|
| typical | 0.32% | 0.25% |
| slow | 0.30% | 0.21% |
| fast | 0.31% | 0.26% |

The kick is what PRE's own edge still couples into the drawn bandgap after the detector has released. Before the fixes in doc/failures/layout-pre-coupling.md it moved VTH out of the 0.4% band, and the wake-up at slow was 0.72 us with a 0.3 us PRE against 1.09 us with a 1 us PRE.
