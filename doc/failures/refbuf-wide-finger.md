# refbuf: wide single-finger output device

The first output stage drew its PMOS current source as one finger of 32 µm at L 1 µm. At typical it carried 12 µA where its 8 µm mirror reference set 48 µA, so the buffer could not hold 0.8 V across the 40 kOhm ladder load and VOUT settled at 0.4 V.

The sg13_lv models do not scale a finger wider than about 10 µm. A lone test at the same bias gave 6.5 µA at 4 µm, 24 µA at 16 µm and 12 µA at 32 µm in one finger, and 51 µA at 32 µm with ng=4.

Every wide device in refbuf is now split into fingers of at most 8 µm (the input pair 40 µm with ng=8, the output source 80 µm with ng=10).
