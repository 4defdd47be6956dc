# Model: time constants read from the last band exits

The first model bench read each block's time constant from the times at which its output entered, for good, the 4% and the 0.4% bands (tau = difference / ln 10). The core does not settle as an exponential after its slew. At the fast corner VBG falls at about 11 V/us to within 25%, ramps more slowly to the final value, undershoots by 0.74% and comes back. The band exits measured the recovery from that undershoot (36 ns), so the model's exponential tail began too early and lasted too long. The model woke 11.2% late at the fast corner (0.5055 against 0.4582 us at gain 1), -4.6% at slow and +2.0% at typical.

Each time constant is now the one with which the slew-then-exponential equation reaches the 0.4% band when the block's own output does (model_fit::equivalent_tau). The core's is read before PRE falls, because the fall of PRE moves VBG by about 0.45% in the bandgap's own run. The same runs then gave -6.2% at typical, +7.3% at slow and +1.4% at fast. What is left comes from the buffer at gain 2, which in the channel undershoots by 0.3 to 0.7% and comes back, where the model approaches from above.
