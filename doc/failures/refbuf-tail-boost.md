# refbuf: the precharge tail boost cost accuracy and gained no time

The first cut ran refbuf's tail at four times its current while PRE was high. A scratch copy of the wake bench (typical, gain 2, mid code), comparing VREF with 2 x VBG sample by sample, showed three faults:

- The cascode bias NCAS stayed at its 3 µA level, so at four times the current M4 fell to a VDS of 57 mV (119 mV without the boost) and the first stage lost its gain. VREF sat 0.90% below 2 x VBG during the boost, against 0.21% above it afterwards, an error of 1.1%.
- The boost device's gate and its 1 pF release capacitor hung on PBIAS during PRE, and IBN's 6 µA had to pull them down from VDD. PBIAS reached 0.79 V at 400 ns, where it reached 0.709 V with the boost network disconnected, so VREF lagged VBG by about 100 ns.
- When PRE fell, the tail current ramped down to a quarter and the tail dropped by 69 mV. The input pair's gate-source capacitance coupled this into VBG, which is driven through R4 (55 kOhm) and has only about 20 fF of its own. VBG fell from 0.3994 V to 0.3905 V, and VREF rose 0.46% above its final value, so the wake-up time followed the PRE width.

We tried to keep the boost. A PMOS on the boost gate raised NCAS with the tail, which brought the error during the boost to 0.0%, but the buffer's offset moved by 0.2% when the boost was released. A 4-unit copy of the bias reference joined to PBIAS during PRE made PBIAS settle with the bandgap, but the switch on its IBN copy kicked IBN when PRE fell, and PBIAS rose by 8 mV. The tail's own step still moved VBG by 8 mV (0.3993 V to 0.3911 V). This step comes from the change of the pair's VSG with its current, so no release ramp short enough for the wake-up can remove it.

Without the boost the buffer is fast enough. The wake bench at typical settles in 0.57 µs at gain 1 and 0.30 µs at gain 2 (0.67 µs for the worse range with the boost). At slow, gain 2, VREF is within 0.09% of 2 x VBG (against its final ratio) from 100 ns after VBG is within 1%, in both wake cases. The second case, which starts with every node at the opposite rail and sees PRE fall after VBG has settled, now settles in 0.14 µs at slow against 0.61 µs with the boost.

The fall of PRE still moves VTH, through the bandgap alone. At typical VBG dips by 0.59% at its own release, and VREF follows it with the buffer's delay, so VREF is off 2 x VBG by more than 0.1% for about 100 ns after the fall. At gain 1 VTH leaves the 0.4% band there (0.45%), which sets the 0.57 µs.

The boost, its release network and its PRE port were removed. PBIAS now carries only its own mirror gates, and refbuf has no function tied to PRE.
