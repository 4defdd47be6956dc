# bgr_opamp: resistor load and supply rejection

To stop the positive feedback through IBN, the op-amp's output stage was first loaded by a plain rppd string (144 kOhm) from GATE to VSS. GATE follows VDD, so the string's current moved by 7 uA for each volt of supply, and the first stage had to hold 3.4 mV of input offset for each volt to supply it. The DAC output's supply rejection at 10 kHz was 38.2 dB at typical, below the 40 dB row. Longer input and load devices in the first stage made it worse (35.2 dB), which ruled out first-stage gain as the cause.

We put an NMOS cascode (W 1u L 1u) between GATE and a shorter string (62 kOhm), with its gate on the op-amp's inverting input VA. The sink current is then set by VA less one VGS, which neither GATE nor VDD moves, and the local loop through VA has a gain near 0.1. Supply rejection at typical rose to 53.3 dB and the core loop's phase margin fell from 72.7 to 56.7 degrees.
