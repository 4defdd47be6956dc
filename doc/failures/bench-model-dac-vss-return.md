# bench: bit weights under a shared VSS return

With the ladder's estimated VSS return (5.9 Ohm from the ladder's VSS to the channel's) added to benches/model_dac_weights.sp, the model_dac bench at typical gave a worst DNL of 0.099 LSB at code 128, against 0.025 LSB without it. The bit weights grew towards the LSB (bit 0 by 1.5%, bit 1 by 0.8%).

The bench sets each bit alone and the model adds the weights. A return resistance shared by every leg lifts VOUT by the ladder's whole current times that resistance, and the current of a code is not the sum of its bits' currents, so the sum over-counts the lift at every code with many bits set. In the carry bench, which sets the real codes, the return moves the step from 127 to 128 by the change in the ladder's current (5.6 to 2.5 uA in the 0.4 V range at typical) times 5.9 Ohm, 18 uV or about 0.01 LSB.

The model benches that drive the ladder from an ideal VREF (model_dac_weights, model_ladder) keep no wiring estimates. The return is seen by the benches that set real codes: carry, dac_step, channel and the others through strobe_ref.
