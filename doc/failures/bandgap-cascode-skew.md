# bandgap: cascode bias set by an NMOS follower

## What failed

The cascode gate VC of the R4 and IBN legs was VA less the VGS of an NMOS follower (MNF), and the R4 leg's drain D3 is VC plus the VSG of the PMOS cascode MC3. D3 less VA was therefore VSG(PMOS) less VGS(NMOS) and moved with the N/P skew. At 1.08 V and -40 C it was 59 mV at ss and 73 mV at fs, where the R4 leg's mirror device lost enough VSD for its current to follow VDD. Supply rejection fell to 35.2 dB at slow and 32.4 dB at fs, and the drift at fs and 1.2 V was 31.6 ppm/C.

## Fix

VC is now taken from a PMOS replica (MR, one 5 um unit of MC3 at the same current density) hanging from VR, a copy of VA built on a fifth mirror leg with its own npn and R2a string. D3 less VA is a difference of matched VSG and stays within 7 mV at every corner from -40 to 85 C. Supply rejection is 53.6, 61.7 and 55.8 dB at typical, slow and fast, and 54.4 dB at fs, 1.08 V, -40 C. The replica leg costs about 10 uA at typical (active current 137.6 uA against 127.7 uA).

Removing the systematic D3 offset also removed a tilt that R1 had been trimmed against. With R1 at 49 um the bandgap alone fell by 2.7 mV from -40 to 85 C at typical, so R1 was cut to 47 um and RC3 to 37 um to bring VBG back to 0.400 V.
