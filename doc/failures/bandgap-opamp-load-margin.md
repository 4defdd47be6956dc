# bgr_opamp: a larger load cost the core loop 11 degrees

## What failed

To halve the op-amp's share of the drift under mismatch, its load went from 4/1 um to 8/2 um and its output device MP3 from 12/1 um to 24/2 um, at the same current density so that the systematic offset stays. MP3's gate then loads N1 four times as much, and the pole of RZ against N1 moved towards the crossover. loop_core at the DC operating point fell from 66.1 to 54.6 degrees at typical and read 50.4 at fast, and the crossings gave 50.2 to 58.3 (`signoff sim` of loop_core on commit 3db2585 with the bench of the margin branch).

## Fix

CC went from 1.35 to 2 pF, as two 25.5 um MIM units because the kit's MIM cell stops at 30 um. A single 36 um capacitor in the schematic drew as 30 um, and LVS failed on its area. The crossover fell to 1.4 to 3.8 MHz and the margin rose to 64 to 75 degrees at the three corners and the eight crossings. A longer RZ (85 um) with the old CC gave 60.8 and 56.8 degrees at typical and fast and was not kept. The wake-up at slow went from 0.48 to 0.71 us on the extracted core, still inside the 1 us that the start-up's budget allows.
