# bgr_startup: detector held its output with the core off

The comparator that judges VA against the VBE replica first took its tail current only from a small copy of a core leg (gate on GATE). When the core collapsed, GATE went to VDD, the tail stopped, and the detector output X kept the high level it had reached, so the sink stayed off. At ff, 1.32 V, 85 C, X took 0.2 to 0.4 us to leak low enough to re-arm the sink.

The bias diode that sets the tail now also takes a floor current from three 0.15/30 um PMOS in series (about 80 nA at fast). With the core off the replica side of the pair always wins, because VR is a diode voltage and VA is then only the drop across R2a, so X falls and the sink is re-armed.
