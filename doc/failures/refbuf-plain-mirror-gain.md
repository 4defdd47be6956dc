# refbuf: plain mirror load left the output resistance too high

The first cut loaded the PMOS pair with a plain NMOS mirror (W 4 µm, L 2 µm). The mirror sat at VDS of 0.33 V against a VDS,sat of 0.16 V, so its Early voltage was only 2.4 V and the first stage gave a gain of about 34. The loop gain at gain 2 was 42 dB, and the closed-loop output resistance at 0.8 V was 212 Ohm at typical, four times the 50 Ohm that the major carry allows. Longer mirror devices and a wider pair brought it to about 95 Ohm.

We replaced the mirror with a low-voltage cascode mirror (M3 and M4 at W 8 µm, L 2 µm, cascodes M3C and M4C at W 16 µm, L 1 µm, gate bias NCAS from a 3 µA diode) and raised the output source from 48 µA to 60 µA. The output resistance is now 37 Ohm at typical, 34 Ohm at slow and 45 Ohm at fast.

The cascode has little headroom at the fast corner, where the mirror's VGS falls to about 0.2 V. M3 and M4 must stay in moderate inversion (W/L of 4) so that their VGS can hold the VDS of both devices, and a wider mirror put the cascodes into triode at fast (Rout 104 Ohm).
