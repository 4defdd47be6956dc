# carry: longer time steps stop a mismatch sample

## What failed

To shorten CI, the carry bench's transient was given 10 ns steps in place of 2 ns, because its figures are averages over 1 us windows. In the clean-clone CI run of commit fd76e29, 59 of the 60 mismatch runs gave figures, but typical, gain 2, sample 2 stopped at 0.94 us, during the 1 us supply ramp, with "Timestep too small" in Q1's VBIC instance. A run that gives no value fails the carry row.

## Fix

The carry bench keeps its 2 ns steps, with which every sample of the earlier CI runs finished. The time saved elsewhere (100 ns steps in the ramped operating points of psrr, loop_buf and noise, and 20 ns steps in the tc bench's settling windows) left the same figures at the three corners and is kept.

## Later

The carry bench no longer ramps the supply. The channel wakes from its sleep operating point with a 0.5 us precharge, as in the wake bench, and each code is held 1.5 us. Without the ramp, 5 ns steps gave every one of the 60 mismatch runs at typical (`signoff sim signoff/strobe_ref.toml carry --corner typical --samples 30`, commit ee5b2fb), with -0.158 to +0.139 LSB against -0.16 to +0.14 LSB from the 2 ns deck in the clean-clone run of dac7514.
