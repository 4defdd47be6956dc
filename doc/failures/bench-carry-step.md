# carry: longer time steps stop a mismatch sample

## What failed

To shorten CI, the carry bench's transient was given 10 ns steps in place of 2 ns, because its figures are averages over 1 us windows. In the clean-clone CI run of commit fd76e29, 59 of the 60 mismatch runs gave figures, but typical, gain 2, sample 2 stopped at 0.94 us, during the 1 us supply ramp, with "Timestep too small" in Q1's VBIC instance. A run that gives no value fails the carry row.

## Fix

The carry bench keeps its 2 ns steps, with which every sample of the earlier CI runs finished. The time saved elsewhere (100 ns steps in the ramped operating points of psrr, loop_buf and noise, and 20 ns steps in the tc bench's settling windows) left the same figures at the three corners and is kept.
