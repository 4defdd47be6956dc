# bench: the ladder's row on the schematic bandgap

The first run of signoff/dac_r2r.toml drove the drawn ladder from the bandgap's leaf schematics, through the carry bench's include of spice/bandgap.spice. At slow, in both ranges, VBG averaged 0.259 V over the first code window (2.6 to 3 us after the start, 2.5 us after enable), so the bench printed no DNL and the row had no value there. Typical and fast woke and gave -0.011 to +0.029 LSB.

The schematic bandgap lacks the drawn wiring's capacitance that balances VA against the Q2 node, and wakes late without it (doc/failures/bgr-startup-schematic-balance.md). The ladder's configuration now lists the bandgap as a drawn cell, so the bench runs its extraction, as every bench of the channel does.
