# PRE-width sweep

PRE arms the start-up's weak kick at once, and without PRE the kick is armed within about 20 ns of the enable edge, so the wake-up must not depend much on how long PRE stays high. `make pre_sweep` runs the wake bench with PRE of 0.3, 0.5 and 1 us at the three corners, in both ranges, with the bandgap simulated from its extraction. The figures below are from that run on 2026-12-21 at commit fe05a6b (`make pre_sweep RECORD_JOBS=3`, record build/records/pre_sweep.txt), the start-up as revised for bounded overshoot. Each is the wake-up time from the EN edge to VTH within 0.4% of its final value, for the start from sleep and, after the slash, for the start with every node at the opposite rail.

| Corner | Range | PRE 0.3 us | PRE 0.5 us | PRE 1 us |
|---|---|---|---|---|
| typical | 0.4 V | 0.875 / 0.670 | 0.878 / 0.672 | 0.875 / 0.669 |
| typical | 0.8 V | 0.885 / 0.677 | 0.888 / 0.677 | 0.885 / 0.676 |
| slow | 0.4 V | 1.072 / 0.806 | 1.071 / 0.810 | 1.102 / 0.806 |
| slow | 0.8 V | 0.981 / 0.816 | 0.980 / 0.820 | 1.111 / 0.816 |
| fast | 0.4 V | 0.822 / 0.556 | 0.826 / 0.550 | 0.822 / 0.552 |
| fast | 0.8 V | 0.829 / 0.566 | 0.833 / 0.559 | 0.830 / 0.562 |

The widths agree within 4 ns at typical and fast, and 0.3 and 0.5 us within 1 ns at slow. A 1 us PRE falls 1.0 us after the EN edge, which at slow is during VTH's last undershoot after the detector's release. In the 0.8 V range that undershoot reaches -0.36% with a 0.5 us PRE, and the fall of a 1 us PRE deepens it to -0.45%, out of the band until 1.11 us after EN, 131 ns later. In the 0.4 V range the start from sleep settles 31 ns later. The worst wake-up over the sweep is 1.111 us (slow, 0.8 V range, PRE 1 us), within the 2 us limit. wake_seq drives PRE for 0.5 us.

PRE's own fall moves VTH by at most 0.20% of its final value (slow, 0.4 V range), read as the largest difference between the 1 us and the 0.5 us runs of the start from sleep in the 0.3 us after the 1 us PRE falls:

| Corner | 0.4 V range | 0.8 V range |
|---|---|---|
| typical | 0.19% | 0.17% |
| slow | 0.20% | 0.18% |
| fast | 0.18% | 0.17% |

Before the fixes in doc/failures/layout-pre-coupling.md the fall moved VTH out of the 0.4% band, and the wake-up at slow was 0.72 us with a 0.3 us PRE against 1.09 us with a 1 us PRE.
