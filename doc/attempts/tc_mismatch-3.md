# tc_mismatch, attempt 3

Change: the bandgap drawn and extracted, with the npn units in a 3 by 3 common centroid around Q1, the resistor units interleaved with dummies and the mirror in common centroid.

Figure: 8.8 to 139.5 ppm/C over 20 samples at typical, 1.2 V, on the extracted bandgap, from the clean-clone CI run of commit f989171. The CI run of d314c6e gave the same range.

The layout removes no part of the npn term, because the kit's mismatch draw is per instance and not per distance. A worst sample near 70 ppm/C needs Q1 as about 4 to 7 units and Q2 as 8 times that, which the plan's 3 by 3 array cannot hold. The row is a stretch row and gates nothing, so it stays open with this figure.
