# dac_r2r: switch resistance against the 2:1 ratio

With the gates fixed, every leg still had about 200 Ohm of switch resistance in series with its 2R, whichever way it was switched, while the series arms were plain unit resistors. The ladder ratio was then off by 0.25%, and the carry step read -0.18 to -0.23 LSB at typical, slow and fast without mismatch, although the paths to VREF and to VSS matched within 60 Ohm.

We made the seven series units 0.7 µm longer than the leg units (310.7 µm against 310 µm), which adds half a switch resistance to each series arm. The termination keeps a leg's VSS switch as a dummy, always on, so it matches the legs. The carry without mismatch is now within 0.04 LSB at every corner and in both ranges.
