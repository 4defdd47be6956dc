# bandgap: drift under mismatch set by the npn draw

## What failed

The drift under mismatch (tc_mismatch, 20 samples at typical) was first put down to bgr_opamp's input pair. Enlarging the pair from 4u/1u to 12u/3u cut the op-amp's offset from 3.7 to 1.25 mV (standard deviation of VA less VB over 20 seeds at 25 C, scratch operating points of the bandgap alone), but the worst sample of the tc bench did not improve. With the replica bias and the new pair, `signoff sim signoff/strobe_ref.toml tc --samples 20 --corner typical --at vdd=1.2` gave 4.4 to 161.4 ppm/C over 19 samples, with samples 7 (161.4) and 19 (136.4) above the limit.

Scratch runs of the bandgap alone at typical, 1.2 V, with mismatch enabled for one device family at a time and the slope of VBG taken between -40 and 85 C over 20 seeds, show where the spread comes from:

| Mismatch in | Slope range (ppm/C) | Standard deviation (ppm/C) |
|---|---|---|
| MOS only, old op-amp | -56 to 22 | 21.9 |
| MOS only, new op-amp | -43 to 46 | 20.8 |
| resistors only | -65 to -47 | 5 |
| npn only | -156 to 68 | 64 |

The kit draws the npn13G2 area as a 10% one-sigma Gaussian for each instance, whatever its size, so Q1 alone carries a 10% Is error against 3.5% for the eight Q2 units. That is 2.8 mV of error against the 54 mV delta-VBE, a 5% error in the PTAT gain, and the drift moves by about 6 ppm/C for each 1% of it.

## What is left

The op-amp change stays, because it removes most of the offset and adds margin to the start-up, but it cannot bring the worst sample below 100 ppm/C. Only more npn instances can: Q1 as k units and Q2 as 8k units scale the error by the square root of 1/k, and a worst sample near 70 ppm/C needs k of about 4 to 7. That changes the npn array and the 3 by 3 common centroid planned for the layout, so it is left open.
