# psrr, attempt 1

Change: bgr_opamp's output sink moved from a plain rppd string on GATE to an rppd string under an NMOS cascode on VA, and its tail from an IBN mirror to an rppd string (see the failure note on the resistor load).

Figures, `signoff sim signoff/strobe_ref.toml psrr --corner X` on the schematic:

| Corner | Before (plain string) | After |
|---|---|---|
| typical | 38.2 dB | 57.2 dB |
| slow | not measured | 35.2 dB |
| fast | not measured | 62.6 dB |

The slow figure was checked by a 10 kHz, 20 mV sine on VDD in a transient after a real wake-up, which gave 35.1 dB at VTH and 34.9 dB at VBG. The row is still missed at slow, and the loss is in the bandgap itself.

An AC run at the slow corner (scratch copy of the psrr deck, operating point from the ramped transient) points at the R4 leg, not at the op-amp:

- VA - VB moves by 76 uV for each volt of supply, so the op-amp holds the core legs well.
- The R4 leg's mirror drain D3 sits 59 mV above VA (0.833 V against 0.775 V), so its mirror PMOS has 0.24 V across it against 0.30 V in the core legs. It is closer to the edge of saturation, its output conductance no longer matches theirs, and its current follows VDD where theirs does not.

The next attempt should hold D3 at VA at the slow corner (the cascode follower's VGS against the cascode's VSG), or give the mirror more VSD there.
