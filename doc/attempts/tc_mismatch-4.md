# tc_mismatch, attempt 4

Change: Q1 as nine npn13G2 units and Q2 as 72, each its own instance, with the cascode and start-up replicas as nine-unit groups, R1 shortened to 40.7 um for zero TC near 22 C, and CA on VA (doc/failures/bandgap-q2-array-collapse.md).

Figure: 15.0 to 99.2 ppm/C over 20 samples at typical, 1.2 V, on the schematic (`signoff sim` of the tc bench with `--samples 20 --schematic` on commit dbc6091), against 8.8 to 139.5 before. Samples 14 and 19 read 99.2 and 91.6 ppm/C.

Scratch runs of the same deck with mismatch in one family at a time (20 seeds each, linear-fit slope of VBG) give one-sigma slopes of 22.7 ppm/C for the npn devices, 23.0 for the MOS devices and 6.9 for the resistors. The npn term is what nine units predict (10% area per unit, so 3.5% on the Q1 to Q2 ratio). Within the MOS term, the core mirror (MP1 to MP6) and bgr_opamp's load (MP1 and MP2) each give about 16 to 17 ppm/C one sigma, and the cascodes and every other device together less than 2. The row holds, but with no margin.
