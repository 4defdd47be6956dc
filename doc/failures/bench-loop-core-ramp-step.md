# loop_core: phase margin moved by the step of the ramped operating point

## What failed

The ramped operating point of the AC benches (a 100 us supply ramp through ngspice's optran) was given 100 ns steps in place of 10 ns, to shorten CI. psrr, loop_buf and noise kept their figures within 0.1 dB or 0.1 degree at the three corners. loop_core's phase margin at typical fell from 60.3 to 58.2 degrees and its unity-gain frequency rose from 5.58 to 5.88 MHz, although every node voltage of the two operating points, internal nodes included, agreed within 1 uV (scratch runs of the typical loop_core deck with both steps and `print all` after `op`).

## Fix

loop_core keeps 10 ns steps. It simulates the bandgap's parts from their schematics and takes about 25 s a corner, so the longer step saved little. Why the AC result moved with the same node voltages was not found, and the row has 8.5 degrees of margin at its worst corner either way.
