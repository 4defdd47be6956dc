# bgr_opamp: resistor load, supply rejection and offset drift

To stop the positive feedback through IBN, the op-amp's output stage was first loaded by a plain rppd string (144 kOhm) from GATE to VSS. GATE follows VDD, so the string's current moved by 7 uA for each volt of supply, and the first stage had to hold 3.4 mV of input offset for each volt to supply it. The DAC output's supply rejection at 10 kHz was 38.2 dB at typical, below the 40 dB row. Longer input and load devices in the first stage made it worse (35.2 dB), so first-stage gain was not the cause. With an ideal sink in its place the rejection rose to 57 dB, which pointed at the load.

The next version put an NMOS cascode (W 1u L 1u) with its gate on VA between GATE and a 62 kOhm string. Supply rejection rose to 53.3 dB, but the output drift went from 12.9 to 68.8 ppm/C at typical. The sink, set by VA less one VGS, fell by a quarter from -40 to 85 C while the tail, mirrored from IBN, stayed flat. The first stage's systematic offset then moved by 1 mV over temperature, about 2% of the 54 mV across R1.

We now set both currents the same way. The tail is a 124 kOhm rppd string from the pair's common source, and the sink cascode (W 12u L 1u, at the pair's current density) sits on an 82 kOhm string. Both currents are VA less one matched VGS over rppd, so their ratio holds over temperature and supply, and the op-amp takes no bias from IBN. The offset moves by 30 uV from -40 to 85 C. At typical the supply rejection is 57.3 dB, the drift 11.7 ppm/C and the core loop's phase margin 62 degrees.
