# AC and noise benches: operating point of the whole channel

The psrr, noise and loop_core benches need a DC operating point, and the bandgap has two (awake and zero current). At first ngspice's Newton iteration, gmin and source stepping gave these results:

- at the fast corner no operating point at all, until VA, VB and the npn thermal nodes were given nodesets
- at the slow corner the zero-current state, in which loop_core reported a phase margin of 65 degrees for a loop that was not running
- at the slow corner, after stepping, a second awake solution with the same VTH (0.3992 V) in which GATE followed VDD by 0.85 instead of 1.02. It read 32.1 dB of supply rejection and 0.038 mVrms of noise.

A 10 kHz, 20 mV sine on VDD in a transient after a real wake-up gave 35.1 dB at the slow corner, so the stepped solution was not the circuit's.

The three benches now take their operating point from a transient with a 100 us supply ramp (`optran`), as the startup bench powers up, and print no figure unless VBG or VTH is within 10% of its awake value. At the slow corner psrr then reads 35.2 dB, in line with the transient check. .noise also needs an AC value on its input source, or it stops at its own operating point.
