# bandgap: cascode body effect in the R4 and IBN legs

## What failed

The PMOS cascodes of the R4 and IBN legs first had their wells at VDD. With about 0.4 V of source-to-body bias their VSG rose to 0.63 V, against 0.41 V for the NMOS follower that sets their gate, so the mirror drains of those legs sat 0.1 V above VA. The R4 leg then ran at a different drain voltage from the core legs, which the cascode is there to prevent.

## Fix

Each cascode has its own well tied to its source. The mirror drains now sit 10 to 40 mV above VA from -40 to 85 C at typical (up to 60 mV at ss). The wells must be drawn as separate n-wells.
