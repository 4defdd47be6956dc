# bandgap: the fall of PRE reached the core through the layout

With the bandgap drawn, the wake bench at slow (gain 2, extracted) settled in 0.72 us with a 0.3 us PRE and in 1.09 us with a 1 us PRE, so the wake-up time followed the width of PRE. Two things added up.

- The start-up's arm path ran VDD, detector switch, enable switch, PRE switch, sense node. Once the detector had switched off, the sense node still carried the capacitance of the nodes between the switches for as long as PRE held its switch on, so the sink's release ramp was slower with a long PRE.
- In the first layout the track of the inverted PRE (PREB) ran beside GATE, with 2.74 fF between them, and beside the detector's bias node NT (4.3 fF). When PRE fell, its edge drove PREB to -0.36 V through the inverter's gate capacitance before PREB rose. GATE moved by 1.5 mV, VBG dipped by 1.3% and VTH left the 0.4% band for about 50 ns.

The detector switch now sits next to the sense node, so the sense node alone sets the ramp. The PRE inverter's PMOS is 0.3/30 um, so PREB rises over about 100 ns, which the core loop absorbs. The layout script keeps an empty track and an empty trunk slot on each side of PRE and PREB, which brought the coupling from PREB to GATE to 0.52 fF and to NT to 0.16 fF. With PRE of 0.3 and 1 us the wake-up now agrees within 3 ns at slow, typical and fast (doc/pre_sweep.md).
