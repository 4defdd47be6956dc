# refbuf: the precharge tail boost cost accuracy and gained no time

The first cut ran refbuf's tail at four times its current while PRE was high. A scratch copy of the wake bench (typical, gain 2, mid code), comparing VREF with 2 x VBG sample by sample, showed three faults:

- The cascode bias NCAS stayed at its 3 µA level, so at four times the current M4 fell to a VDS of 57 mV (119 mV without the boost) and the first stage lost its gain. VREF sat 0.90% below 2 x VBG during the boost, against 0.21% above it afterwards, an error of 1.1%.
- The boost device's gate and its 1 pF release capacitor hung on PBIAS during PRE, and IBN's 6 µA had to pull them down from VDD. PBIAS reached 0.79 V at 400 ns, where it reached 0.709 V with the boost network disconnected, so VREF lagged VBG by about 100 ns.
- When PRE fell, the tail current ramped down to a quarter and the tail dropped by 69 mV. The input pair's gate-source capacitance coupled this into VBG, which is driven through R4 (55 kOhm) and has only about 20 fF of its own. VBG fell from 0.3994 V to 0.3905 V, and VREF rose 0.46% above its final value, so the wake-up time followed the PRE width.

We tried to keep the boost. A PMOS on the boost gate raised NCAS with the tail, which brought the error during the boost to 0.0%, but the buffer's offset moved by 0.2% when the boost was released. A 4-unit copy of the bias reference joined to PBIAS during PRE made PBIAS settle with the bandgap, but the switch on its IBN copy kicked IBN when PRE fell, and PBIAS rose by 8 mV. The tail's own step still moved VBG by 8 mV (0.3993 V to 0.3911 V). This step comes from the change of the pair's VSG with its current, so no release ramp short enough for the wake-up can remove it.

Without the boost the buffer is fast enough. In the same scratch deck VTH was within 0.4% of its final value by 0.55 µs after the start of the transient (0.35 µs after EN), and the fall of PRE moved VREF against 2 x VBG by less than 0.1%. At slow, gain 2, in the wake bench, VREF is within 0.09% of 2 x VBG (relative to its final ratio) from 100 ns after VBG settles, in both wake cases.

The boost, its release network and its PRE port were removed. PBIAS now carries only its own mirror gates, and refbuf has no function tied to PRE.
