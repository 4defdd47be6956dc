# Linearity of the threshold DAC

The model's threshold is VREF times the sum of the bit weights of the code, so its static
transfer is set by the eight weights alone. We take the weights of dac_r2r at each corner from
operating points of the transistor ladder, with VREF behind 50 Ohm and the comparator as load,
and run the model over all 256 codes in both ranges in Icarus. INL is taken against the line
through codes 0 and 255, and DNL is the error of each step. Both are in LSB of that line.

| Corner | DNL, gain 1 | DNL, gain 2 | INL, gain 1 | INL, gain 2 |
|---|---|---|---|---|
| typical | -0.0246 | -0.0213 | -0.0123 | +0.0106 |
| slow | -0.0365 | -0.0271 | -0.0183 | -0.0147 |
| fast | -0.0523 | -0.0624 | -0.0261 | +0.0312 |

Each figure is the worst code with its sign. The model_dnl row limits the worst DNL magnitude to
0.5 LSB. The weights come from the schematic ladder without mismatch, so these figures hold the
systematic part only (switch resistance against the leg units). Mismatch is not included. The
carry row holds the major carry alone under 30 mismatch samples.

The figures were made by `make linearity` at commit 49c6e23.
It runs the model_dac bench at the three corners and draws doc/plots/inl_dnl.png.

![INL and DNL](plots/inl_dnl.png)
