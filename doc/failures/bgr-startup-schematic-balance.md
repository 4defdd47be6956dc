# bgr_startup: the schematic bandgap wakes slowly at the mixed corners

## What failed

`make crossed` at commit fe05a6b runs the toggle bench on the bandgap's schematic at sf_mix and fs_mix (sf or fs, 1.08 V, -40 C, resistors and npn wcs, capacitors bcs). No wake oscillated or re-armed, but the first wake and those after 200 ns and 1 us of sleep took 1.91 to 1.96 us to settle within 0.1% (the one after 20 ns 1.38 to 1.46 us), where the extraction takes 0.79 to 0.83 us at the same corners and the toggle rows allow 1.2 us. VBG crept from 0.1 to 0.27 V for about 1.2 us before the detector released, and peaked at no more than 1.01 times its final value.

## Cause

CA (19 by 19 um on VA) is sized so that VA rises as slowly as the Q2 node VE2 with the drawn wiring on both, and the schematic has none of that wiring. A copy of the schematic run at fs_mix with PRE, with the extracted totals added as capacitors to VSS (VE2 436 fF, GATE 230 fF, VA 178 fF, VB 77 fF), settled every wake within 0.73 us and peaked at 1.202.

## Fix

None to the circuit: the drawn bandgap is the one that ships, and every bench of the channel simulates its extraction. The schematic's wake at the mixed corners is recorded in doc/corners.md, and a schematic simulation of the bandgap alone needs these four capacitors for a wake that stands for the drawn block.
