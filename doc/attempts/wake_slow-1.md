# wake_slow, attempt 1

At the slow corner, gain 1, from the sleep operating point, the extracted bandgap of commit ffd2c30 wakes as follows (times from the EN edge, `signoff sim signoff/strobe_ref.toml wake --corner slow --at gain=1`, 1.071 us, and a copy of its deck that also saves the start-up's nodes).

- The kick pulls GATE from 1.08 to 0.62 V within 0.1 us. The op-amp's tail and output sink are set by VA and carry less than half their final current until VA passes 0.5 V, and N1 follows GATE down through the Miller capacitors, so MP3 sources current against the kick. VA, which carries CA, also lags VB by up to 31 mV while the core rises. GATE stalls near 0.49 V and VBG sags from 0.31 to 0.20 V between 0.22 and 0.38 us.
- VA reaches the replica level VR (0.698 V, 35 mV below its final 0.733 V) at 0.61 us, once the core is nearly at its final current. The detector's tail NT is up only from 0.55 us, and DN rises at 0.71 us.
- When the kick ends, MP3 is still sourcing the current it held against the kick. GATE rises by 45 mV within 50 ns, VBG falls from 0.395 to 0.26 V at 0.78 us, and the op-amp brings it back by 0.95 us. VTH settles within 0.4% at 1.071 us.

Change: the hand-over from the kick to the op-amp made gradual, in scratch runs of that deck with device sizes edited in its extracted netlist.

| Variant | Wake from sleep (us) | Note |
|---|---|---|
| MNDL 0.3/8 um and 100 fF on SN | 1.132 | SN still falls within 25 ns, the same dip |
| MND gated by NT at 0.5/0.5 um, SN ramps down over 0.33 us | 1.221 | VBG sags to 0.34 V during the ramp, and recovers as slowly |
| ENL three times longer (MPL 0.3/45 um), N1 held off MP3 | 0.775 | VBG peaks at 0.70 V (1.75 times its final value) |

Verdict: not adopted. At slow the op-amp takes about 0.3 us to take over the kick's current, whether the kick ends at once or over 0.33 us, and holding the op-amp off lets the kick drive the core far past its final state.
