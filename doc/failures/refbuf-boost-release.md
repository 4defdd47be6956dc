# refbuf: boost release kicked the reference input

The first precharge boost drove the gate of the boost tail device through a 100 kOhm, 1 pF filter in both directions, and the input pair had its bulk tied to TAIL. When PRE fell, the boost device turned off within about 30 ns, because its gate has to move only 60 mV to cut the current. The tail fell by 80 mV, and the pair's gate-bulk and gate-source capacitance coupled this step into VIN through the 55 kOhm source. VIN dipped by 16 mV and VOUT moved by 10 mV at typical. The boost also switched on too slowly, because the same filter delayed it at the start.

The boost gate is now connected to PBIAS through a pass gate while PRE is high, so the boost starts at once. When PRE falls, the gate is released to VDD through 300 kOhm and 1 pF, and the tail current ramps down over about 150 ns. The pair bulks moved from TAIL to VDDA. The dip at VIN is now 7 mV in the same scratch transient (a 0.4 V step on VIN through 55 kOhm at enable, 40 kOhm load), and VOUT is back within 0.4% 0.15 µs after PRE falls.
