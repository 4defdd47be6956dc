# bgr_startup: the kick drove VBG to more than twice its final value

## What failed

Every wake of the extracted bandgap overshot: VBG peaked at 2.1 to 2.5 times its final value at typical, slow and fast (toggle bench on commit bbaa971's design), and VTH at up to 2.8 times in the 0.4 V range.

## Cause

Three effects added up.

- The sink of 16 to 20 uA slewed GATE at about 5 V/us, while the detector's comparator came alive only as GATE fell (its tail current is a copy of the core's), about 70 ns late, and the sink then ramped off over 0.4 us. GATE passed its final level well before the sink let go.
- ENL held the op-amp's first-stage output N1 at VDD for about 0.1 us after enable, and longer at fast. The op-amp could not turn its output device on against the kick, and its output sink kept pulling GATE down until N1 came off the rail.
- On the extraction the Q2 node VE2 carries about 0.45 pF of wiring on top of the array's own 0.36 pF. VB then lagged VA as the core rose, and the op-amp read that lag as too little current and drove GATE further.

## Fix

- One kick of W/L 0.3/7 um (2 to 6 uA), which moves GATE at about 1 V/us, released at once by the detector (MNDL at L 0.13 um, gated by DN).
- ENL rises through a 0.3/15 um PMOS, about 50 ns, long enough to pull N1 up when it woke low and short enough for the op-amp to meet the kick.
- CA is 19 by 19 um, so that with the drawn wiring VA is as slow as VE2 and the op-amp sees no false error while the core rises or winds down.

Scratch runs on the extraction with two-wake decks showed the balance: CA of 8 um gave peaks of 1.5 to 2.0, 16 um 1.2 to 1.7, 20 um up to 1.35 but 1.52 us to settle at slow, and 25 um left the core short of its final state at slow. A second, fast kick through the dead zone above the core's conduction edge (stopped by a PMOS at two diode drops below VDD) took 0.3 us off the slow corner on the schematic but pushed the fast corner's second wake to 1.7 on the extraction and cost loop_core its operating point at fast, so it was dropped. Detector boosts (a one-shot on VR and NT at wake, a larger armed tail) did not move the peak.

The toggle rows (signoff/bandgap.toml, signoff/crossed.toml) hold each wake's peak to 1.3 times its final value, and the fault tests/faults/kick_length.patch (the kick drawn at L 0.7 um) must fail them.
