# tc_mismatch, attempt 2

Change: bgr_opamp's input pair enlarged from 4/1 um to 12/3 um, with the PMOS-replica cascode bias of the core.

Figure: 4.4 to 161.4 ppm/C over 19 samples at typical, 1.2 V, from `signoff sim signoff/strobe_ref.toml tc --samples 20 --corner typical --at vdd=1.2` on the schematic. The op-amp's offset fell from 3.7 to 1.25 mV (one sigma), but the worst sample did not improve.

Scratch runs with mismatch in one device family at a time put the spread on the npn devices (64 ppm/C one sigma, against 21 for MOS and 5 for resistors). The kit draws a 10% one-sigma area for each npn13G2 instance, so the single Q1 unit dominates (doc/failures/bandgap-npn-mismatch-drift.md).
