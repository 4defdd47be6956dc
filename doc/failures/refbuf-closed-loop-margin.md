# refbuf: phase margin from the pair's inputs read high

The first loop_buf bench estimated the buffer's loop gain from the closed loop, as v(INN)/(v(VIN) - v(INN)), because the feedback switch and the pair's inverting gate met inside refbuf. This ratio is not the return ratio of the loop. At typical it read 93.5 degrees at gain 1 and 80.9 degrees at gain 2.

The switch network's common node (FB) and the pair's inverting gate (INN) are now separate ports, joined in strobe_ref. loop_buf breaks the loop between them with the double-injection probe of loop_core (a zero-valued voltage source and a zero-valued current source into INN, two AC runs). At typical the margin is 81.4 degrees at gain 1 and 66.7 degrees at gain 2, 12 and 14 degrees below the estimate.
