# bandgap: second-stage sink biased from IBN

## What failed

The first bgr_opamp loaded its PMOS output stage with an NMOS sink mirrored from IBN (W 1.5u, L 2u, about 5 uA). IBN comes from the core's fourth leg, which is mirrored from GATE. A rise of GATE lowers the leg current, lowers the sink and raises GATE further, so the sink closes a positive loop around the output stage. At loop frequencies GATE sees about 1/gm of the output PMOS, so this inner gain is close to the ratio of the gm/ID of the mirror PMOS and the output PMOS.

The core loop, broken at GATE with the IBN path live (loop_core bench, Tian's method), gave these margins:

| Corner | Sink | UGF (MHz) | Phase margin (deg) |
|---|---|---|---|
| typical | IBN mirror | 5.8 | 30 |
| ff, 1.32 V, 85 C | IBN mirror | 5.7 | 21 |
| typical | rppd load | 5.1 | 72 |
| ff, 1.32 V, 85 C | rppd load | 4.8 | 73 |

## Fix

The sink is now a string of seven rppd units (about 144 kOhm) to VSS through a short-channel enable switch. GATE does not modulate its bias, and the margin is back above 70 degrees at all three corners. Its current follows GATE over corners (about 4 to 6 uA), which the output stage absorbs.

The plain string later cost supply rejection and was replaced by a cascoded string whose current is set by VA, as written in the note on the resistor load. That version still takes no bias from GATE through IBN.
