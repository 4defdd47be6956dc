# bgr_startup: the cascode bias of bgr_core has a zero state of its own

## What failed

With the replica detector in place, the startup_step row still read 0.2 mV at ss, 1.08 V, -40 C (`signoff sim signoff/strobe_ref.toml startup_step --corner slow`), in all 30 mismatch samples too. The core itself had started. VA was 0.7745 V and GATE 0.541 V, their awake values, and the start-up had released. VBG was zero because the cascodes of the R4 and IBN legs were off.

Their gate VC is driven up by the follower MNF from VA and pulled down only by MNS, which mirrors IBN. IBN flows only through the cascode MC4, whose gate is VC. With VC at VA less a weak-inversion VGS (0.81 V at the end of the ramp), MC3 and MC4 have about 0.3 V of VSG, which is below threshold at -40 C, so IBN stays near zero and VC falls only by leakage (to 0.78 V after 10 us). In the wake bench at the same corner VC is clamped low in sleep, but MNF charges it to 0.72 V within 50 ns of EN and it takes until 1.3 us to come back down. That is the 1.27 us wake-up figure at slow. VA and GATE are at their final values by 0.6 us.

## What it takes

bgr_startup cannot reach VC, because its ports are GATE and VA. In a scratch copy of bgr_core, 1 MOhm from VC to VSS (a diagnostic, not a fix) gave 0.400 V in startup_step and a wake-up of 0.61 us at slow, gain 2, with an earlier cut of this start-up. The cascode bias in bgr_core needs a pull-down that does not depend on IBN, or a bias that is not a loop through the IBN leg.
