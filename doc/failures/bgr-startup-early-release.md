# bgr_startup: a detector that wakes early releases the kick before Q1 conducts

## What failed

In the wake bench at ss, 1.08 V, -40 C, gain 1, with the detector's tail source MPT at 0.6/4 um instead of 0.3/8 um (and MNY at 2/0.5 um), the detector woke about 0.25 us after EN and ended the kick with VA at about 0.38 V, where Q1 does not yet conduct and the core is only a pair of resistor legs. GATE rose from 0.49 to 0.61 V and VA fell to about 10 mV. The kick re-armed at 1.45 us, was released again at about 1.9 us with VA near 0.6 V, and VTH settled only at 2.48 us, against the 2 us row. With the replica also at a quarter of its current (MPR 0.3/8 um) the wake took 3.06 us. Both are scratch runs with sizes edited in the extracted netlist of the wake deck at commit ffd2c30.

## Cause

While the detector is armed, VR is charged from GATE at a small fraction of a core leg into nine npn units, and it rises with the core instead of sitting at its final level: at 0.25 us it was 0.37 V, level with VA. With VA below 0.45 V the op-amp's tail and output sink carry a third of their final current or less, and N1, pulled down with GATE through the Miller capacitors, leaves MP3 sourcing current into GATE. Once the kick has gone, little pulls GATE down, and the core winds down. As drawn, the detector's tail NT charges from about 40 nA and is up only after 0.5 us at slow, by which time VA is within 60 mV of its final value. That delay, more than the level of VR, keeps the release late enough.

## Fix

MPT stays at 0.3/8 um. A detector that judges sooner needs a threshold that already holds while the core rises, for example VR settled before the tail wakes. That was not tried.
