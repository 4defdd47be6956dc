# bandgap: the 72-unit Q2 array made the core collapse after the start-up's kick

## What failed

With Q1 as nine npn13G2 units and Q2 as 72, the tc bench at tt, 1.2 V and -40 C read VBG 0.117 V, and the same bandgap alone (settle bench, schematic) started, collapsed and restarted every 0.5 us without settling. The Q2 array puts about 0.36 pF of junction capacitance on VE2, the node between R1 and the Q2 bases and collectors, against about 40 fF with eight units. After the sink's kick the op-amp turns the mirror down, and VA falls through Q1 and R2a at once, while VE2 drains only through R1 and R2b into VB. That current held VB about 0.1 V above VA all the way down (0.4 pF at 2.5 V/us is about 1 uA, or 0.19 V across R2b), so the op-amp kept the mirror off until VA was too low for its own tail and output sink, and the detector re-armed the sink. R2b's 3% margin below R2a is worth only about 15 mV at that point.

Moving R1 to the emitter side (Q2 diode-connected on VB, emitters on R1) did not help, because the arrays' collector-to-substrate capacitance then sits on VB itself.

## Fix

CA, a 15 x 15 um MIM (about 0.34 pF), on VA, so that VA winds down no faster than VB. The core then settles in about 0.5 us at tt, -40 C, the wake-up on the schematic reads 0.37 to 0.52 us at the three corners, and loop_core (as it stood, optran operating point) gained 1.5 to 5 degrees at the three corners. The layout adds 343 fF of wiring to VE2, and the extracted bandgap settles at all three corners (bandgap_settle 0.59 / 0.67 / 0.59 us, signoff run of signoff/bandgap.toml on commit 9193c4c).
