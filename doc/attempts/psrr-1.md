# psrr, attempt 1

Change: bgr_opamp's output sink moved from a plain rppd string on GATE to an rppd string under an NMOS cascode on VA, and its tail from an IBN mirror to an rppd string (see the failure note on the resistor load).

Figures, `signoff sim signoff/strobe_ref.toml psrr --corner X` on the schematic:

| Corner | Before (plain string) | After |
|---|---|---|
| typical | 38.2 dB | 57.2 dB |
| slow | not measured | 35.2 dB |
| fast | not measured | 62.6 dB |

The slow figure was checked by a 10 kHz, 20 mV sine on VDD in a transient after a real wake-up, which gave 35.1 dB at VTH and 34.9 dB at VBG. The row is still missed at slow, and the loss is in the bandgap itself.
