# psrr, attempt 2

Change: the cascode gate VC of the R4 and IBN legs is no longer an NMOS follower from VA. A fifth mirror leg (MP5, five 5 um units) rebuilds VA as VR on a replica npn (Q5) and a copy of R2a (RR1 to RR8). A diode-connected PMOS (MR, one 5 um unit of the cascode MC3) runs from VR down to VC, and an NMOS sink (MNS) below it takes one unit of leg current, mirrored from a sixth leg (MP6 into MND) that hangs on GATE alone. The R4 leg's drain D3 is then VR plus the difference of two matched VSG at the same current density, so it follows VA whatever the skew between NMOS and PMOS. In the same change every mirror device was split into fingers of 5 um, R1 went from 49 to 47 um and RC3 from 38.3 to 37 um to put the zero-TC point back near 22 C, and bgr_opamp's output cascode MNC went from 12 to 4 um to get headroom.

Figures on the schematic:

| Corner | psrr_db | vbg_psrr_db | gate_follow |
|---|---|---|---|
| typical | 53.6 | 55.2 | 1.015 |
| slow | 61.7 | 57.3 | 1.029 |
| fast | 55.8 | 56.5 | 1.009 |
| fs_cold (fs, 1.08 V, -40 C) | 54.4 | 52.9 | 1.027 |

Before the change the same corners read 57.2, 35.2, 62.6 and 32.4 dB.

D3 less VA, from the tc bench at 1.2 V (-40 C and 85 C):

| Corner | -40 C (mV) | 85 C (mV) |
|---|---|---|
| typical | 1.0 | 4.2 |
| slow | 2.8 | 6.4 |
| fast | -0.8 | 2.2 |
| fs_cold | 1.2 | 4.7 |

A scratch operating point of the bandgap alone at 1.08 V and -40 C gave D3 less VA of 2.5 mV at ss (wcs passives) and 0.8 mV at fs, against 59 and 73 mV with the follower. At fs, 1.08 V and -40 C, MNC now has 0.163 V across it against a VDS,sat of 0.111 V (0.120 V against 0.097 V at 12 um).

Runs:

- `signoff sim signoff/strobe_ref.toml loop_core psrr --corner typical,slow,fast -j 2`
- `signoff sim signoff/crossed.toml psrr --corner fs_cold`
- `signoff sim signoff/strobe_ref.toml tc --corner typical,slow,fast --samples 0 -j 2`
- `signoff sim signoff/crossed.toml psrr tc --corner fs_cold --at vdd=1.2` (tc figure only)

The psrr row now holds at every corner with at least 13 dB of margin.
