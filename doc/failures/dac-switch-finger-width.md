# dac_r2r: wide single-finger switches

The first ladder drew each transmission gate as one finger (PMOS 24 µm at L 0.13 µm, NMOS 16 µm at L 0.5 µm). In the ladder the path to VREF measured 316 Ohm at 0.8 V and typical, where the width suggested 185 Ohm, and the carry read -0.25 LSB without mismatch.

The sg13_lv models do not scale a finger wider than about 10 µm. A 24 µm PMOS finger conducts like a 12 µm one.

We now split the switches into fingers of at most 10 µm (PMOS 24 µm with ng=4, NMOS 16 µm with ng=2). The paths to VREF then measure 173 Ohm (0.4 V) and 185 Ohm (0.8 V) at typical.
