# code_step, attempt 2

Attempt 1 showed that the kick on VBG through refbuf's input device sets the tail of the step from code 0 to 255. Here VBG is shielded from it by a low-pass between the bandgap and refbuf's input, a resistor from VBG to refbuf's VIN and a capacitor from VIN to VSS, in scratch copies of the runs of 006b39b (ideal elements, added to the strobe_ref level of run.sp).

| Filter | code step at fast, gain 2 (us) | wake at slow, gain 1, from sleep (us) |
|---|---|---|
| none | 0.2287 | 1.0744 |
| 25 kOhm, 1 pF | 0.1595 | 1.3414 |
| 25 kOhm, 0.5 pF | 0.1631 | 1.1726 |
| 50 kOhm, 1 pF | 0.1598 | not run |

The capacitor holds VIN through the kick, and every code step at fast settles within 0.17 us. It also loads the bandgap during a wake, because the core must charge it through the R4 leg, and the wake from sleep at slow grows by 0.10 to 0.27 us. Both stay within the wake-up row's 2 us, but move further from the 1.0 us that the start-up's revision aims at (wake_slow_1us on the pending list), and the capacitor would have to be added to the settle and toggle benches' stand-in for refbuf's input, where bandgap_settle has 0.10 us of margin at slow.

Verdict: not adopted. Wake-up is this IP's main figure, and a code step is a recalibration event that the receiver can wait out.
