# bgr_startup: the detector re-armed on the core's own ringing after a short sleep

## What failed

At sf, 1.08 V, -40 C with resistors and npn at wcs and capacitors at bcs, the schematic bandgap woke once in 0.46 us, slept for 200 ns and then never settled: VBG swung between 0.15 and 0.84 V every 0.11 us for the whole 4 us of the second wake, and the sink gate SN went high again every cycle. The same case settled on the extraction, but with VA only 35 mV above the replica VR during the ringing, and VBG peaked at 2.2 to 2.7 times its final value at every corner.

## Cause

VR had no clamp in sleep and kept 0.67 V through a 200 ns sleep, where a first wake finds it at 0 V. After a short sleep the detector was therefore armed at once against a high threshold, the 16 to 20 uA kick pulled GATE to about 0.3 V, VBG overshot, and VA undershot VR as the core wound down. The detector had no hysteresis, so it re-armed the kick on that undershoot, and the kick drove the next overshoot.

## Fix

- Every start-up node that holds charge through a sleep is clamped while EN is low: VR, NT and the internal nodes of both floor strings (FA to FC, TT and TU). So are VA, VB and the cascode replica's node in bgr_core, and ND and NZ in bgr_opamp, whose charge after a 20 ns sleep changed the second wake.
- The replica current from GATE (MPR) flows only while the detector is armed (MPRS, gate DN). Once it has released, VR falls to the floor string's level, about VT ln 10 lower, and only a core that has collapsed towards zero current brings VA below it again.
- The kick is weak (see bgr-startup-kick-overshoot.md), so a re-arm, if it came, could not drive the core far past its final state.

The toggle bench (signoff/bandgap.toml and signoff/crossed.toml) wakes the bandgap after sleeps of 20 ns, 200 ns and 1 us with and without PRE, and judges each wake to the end of its 3 us. The supply-dip bench shows that a collapse still re-arms the kick.
