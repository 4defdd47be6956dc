# Drift under mismatch

`make mismatch` ran the tc bench at typical (tt, 1.2 V, every temperature from -40 to 85 C) on the
extracted bandgap over 100 fixed-seed mismatch samples, on commit 4833b37, on 2026-12-21.
Each sample is one draw of every device's mismatch, the npn units' 10% area draws included.
The drift is the box-method figure of the 0.8 V output, and VBG is read at 25 C without trim.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Drift of the 0.8 V output (ppm/C) | 25.1 | 15.9 | 6.5 | 88.1 |
| VBG at 25 C (V) | 0.3998 | 0.0050 | 0.3870 | 0.4129 |

The worst sample is number 58, at 88.1 ppm/C.

Every sample gave both figures and held the stretch limit of 100 ppm/C.
