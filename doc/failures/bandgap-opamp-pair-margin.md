# bandgap: larger op-amp input pair and the core loop's margin

## What failed

The first larger input pair for bgr_opamp (W 16u, L 2u, with the load at L 2u and the output device MP3 at 12u/2u) took the core loop's phase margin at fast from 52 to 20 degrees (scratch copies of the loop_core deck). Two things added up. The pair's higher W/L put it deeper into weak inversion, which raised gm and the unity-gain frequency (40 degrees with that pair alone). MP3 at L 2u made the node N1 heavier, and the pole of RZ (about 20 kOhm) against it moved down towards the loop's bandwidth (28 degrees with an 8u/2u pair, the load at 8u/2u and MP3 at 24u/2u).

## Fix

The pair is W 12u, L 3u (W/L of 4, as before, with nine times the area), and the load and MP3 stay at L 1u, with MP3 split into two 6 um fingers. RZ was raised from 40 to 65 um so that its zero sits near the unity-gain frequency. The margin is 64.7, 55.0 and 57.2 degrees at typical, slow and fast. RZ at 80 um gave 70 degrees at fast but only 38 at slow, where the zero lifts the gain out to 13.6 MHz.
