# bandgap: the op-amp's output stage held GATE against the start-up

In the wake bench's second case, which starts with every high-impedance node at the rail opposite its sleep level, the op-amp's first-stage output N1 starts at VSS, so its PMOS output stage is fully on. The first stage cannot pull N1 up, because its tail current is set by VA and VA is near zero, and the start-up's sink (16 to 20 uA) cannot pull GATE down against the output stage. On the extracted bandgap the core crept up over about 1 us. The case settled in 1.63 us at fast and in 2.45 us at ss, 1.32 V, -40 C (crossed corner), where the limit is 2 us.

N1's sleep pull-up MPU1 is now driven by ENL, a copy of the enable that rises through a 0.3/30 um PMOS into about 30 fF of gate, so the pull-up stays on for about 0.1 us after enable. N1 is at VDD when the sink acts, whatever it was before, and the core starts as in the first case. With the output stage off during that time the sink drives the core to its full current, and VBG rises to 0.97 V at slow and 1.2 V at ss, 1.32 V before the loop brings it down. The wake-up at ss, 1.32 V, -40 C is now 0.58 us in the worse case (gain 2), and at slow and fast 0.56 and 0.53 us.
