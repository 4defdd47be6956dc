# bgr_startup: comparator leakage in sleep

With EN low, GATE at VDD and every bias at zero, the start-up drew 34.5 nA at ff, 1.32 V, 85 C, against 50 nA for the whole cell. 31.6 nA of it came through the comparator's PMOS load, half in the diode and half mirrored into the sleep clamp on X.

A short-channel switch under the tail (MNTS, gate EN) took it only to 30.2 nA. The long-channel input devices conduct in weak inversion at VGS = 0, so the load still leaked from its diode through MNA to the common source and backwards through MNB into the clamp on X. The load devices now take their supply through a short-channel PMOS switch (MPLS, gate ENB) as well. Sleep current of the start-up fell to 5.3 nA at the same corner. With the second detector stage, the tail boost and the replica floor added later it is 12.1 nA.
