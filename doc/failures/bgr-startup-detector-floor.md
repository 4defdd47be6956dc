# bgr_startup: detector held its output with the core off

The comparator that judges VA against the VBE replica first took its tail current only from a small copy of a core leg (gate on GATE). When the core collapsed, GATE went to VDD, the tail stopped, and the detector output X kept the high level it had reached, so the sink stayed off. At ff, 1.32 V, 85 C, X took 0.2 to 0.4 us to leak low enough to re-arm the sink.

A floor on the tail alone was not enough. The replica is also fed from GATE, so with the core off VR fell to about 0.1 V and both inputs of the pair were below threshold. In the startup_step bench at ss, 1.08 V, -40 C, X then sat between 0.2 and 0.5 V for 10 us.

The tail bias and the replica now each take a floor current from a string of 0.15/30 um PMOS in series (three for the tail, about 80 nA at fast, and four for the replica). With the core off, VR stays at a diode voltage while VA is only the drop across R2a, so the replica side wins and the sink is armed. The replica floor moves the release point by less than 20 mV. VA is 58 mV above VR when awake at slow and 98 mV at fast.
