# wake bench: initial conditions on the extracted bandgap

The wake bench's second case sets the op-amp's first-stage output and the start-up's sense node to the rail opposite their sleep level with `.ic`. Once the bandgap was simulated from its extraction, every wake run stopped with an `.ic` syntax error. The extraction is flat, so an inner net xamp/n1 is named xamp_n1 there, and signoff maps hierarchical names in the deck's control section but not in `.ic` lines.

The `.ic` line now names the extracted nets (xamp_n1, xstart_sn). The bench therefore runs only on the extracted bandgap, which is what the wakeup row requires.
