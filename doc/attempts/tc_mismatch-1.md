# tc_mismatch, attempt 1

Design: the first-cut bandgap on its schematic, with bgr_opamp's input pair at 4/1 um.

Figure: worst 117.6 ppm/C over 20 mismatch samples at typical, 1.2 V (stretch limit 100 ppm/C), from the tc bench in the review of the first-cut channel (S6 in doc/design_review.rst).

The spread was put down to the op-amp's offset against 54 mV of delta-VBE, so the next attempt enlarged the input pair.
