# refbuf: a wider output sink starved the cascode mirror at fast

## What failed

To cut the active current, the output source ML went from ten units (80/1 um) to six (48/1 um), and the sink MO from 10/1 to 20/1 um, with the tail from two units to 1.5, so that the smaller source would keep the output resistance below 50 Ohm. At typical the carry bench gave 24 Ohm at gain 2, but at fast it gave 65.9 Ohm (`signoff sim signoff/strobe_ref.toml carry --corner typical,slow,fast --at gain=1,2 --samples 0`, schematic refbuf). loop_buf's DC loop gain at code 85, gain 2, fell from 56.6 dB at typical to 41.7 dB at fast.

## Cause

MO carries only about 30 uA at fast once the ladder and the divider are served, and a 20 um device needs a lower VGS for it, so OUT1 sat at 0.22 V. The cascoded mirror below OUT1 then had 0.07 V across M4C, which left it in triode and the first stage without gain. A scratch deck stepping the load by 5 uA at code 127 gave 94 Ohm for the 20 um sink against 51 Ohm for the 10 um sink at the same source. Longer sinks (6/2 and 10/3 um) raised OUT1 to 0.39 to 0.42 V but lost more in gm than the mirror gained, and a pair at L 2 um gained only 4 Ohm.

## Fix

MO stays at 10/1 um. The current for a seventh source unit was found in the bias leg: MNB and MPB are now half size, so PBIAS is unchanged at half the reference current (3 uA), and the tail is 1.5 units. ML is 56/1 um (45 uA at typical, 36 uA at slow against 22 uA of load). The carry bench gives 33.6 Ohm at fast and 37.9 Ohm at sf, 1.32 V, 85 C, and the active current is 105.6 uA at typical, both on the schematic refbuf.
