Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given
only the requirements and the plan. They worked cases by hand through headroom, range, stability,
start-up, the logic's sequences and the budgets, and reported only faults they could show. A second
review of the plan added case Q1. The plan was fixed as below, and no limit was eased.

Severity is high where a binding row fails at some corner, medium where margin is lost or a row
could fail under mismatch, and low where only a bench's coverage was short.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ladder draws VREF/R from the buffer at codes 85 and 171, 20 uA at 0.8 V and 40 kOhm,
       twice what was budgeted. A pull-up sized for 14 uA starves and VREF drops by about 11 %FS.
     - high
     - Ladder current budgeted at 20 uA. refbuf's output stage sources at least 30 uA at every
       corner. Active current is taken at code 85.
     - channel bench (codes 32, 85, 128, 171, 224, both ranges), supply bench, loop_buf at code 85
   * - R2
     - The buffer's output resistance against the ladder's load step across the major carry (11.6
       to 5.0 uA) adds 0.1 LSB for each 100 Ohm. A plain Miller stage (about 133 Ohm) adds 0.14 LSB.
     - medium
     - Closed-loop DC output resistance at gain 2 below 50 Ohm. The carry bench uses the real refbuf.
     - carry bench, which prints rout_ohm
   * - R3
     - In the 0.4 V range the transmission gates conduct through their NMOS halves. At the slow
       corner a 1 kOhm mismatch between a leg's paths to VREF and VSS gives -0.5 LSB at the carry.
     - high
     - Carry checked in both ranges. NMOS halves use long channels, and each leg's two paths match
       within 250 Ohm in both ranges at every corner.
     - carry row at gain 1 and 2
   * - R4
     - The R4 and IBN legs' drains sit near VDD - 0.4 V while VA moves 0.23 V over temperature, so
       channel-length modulation tilts VBG by 50 to 370 ppm/C differently at each corner.
     - high
     - R4 and IBN legs cascoded so that their mirror drains track VA.
     - tc bench at every corner, which prints the R4 leg's mirror drain less VA at -40 and 85 C
       (39 and 10 mV at typical) in place of the current ratio
   * - R5
     - An NMOS-only comparator pair is cut off at the 0.2 V threshold, so the DAC would be loaded by
       overlap capacitance alone.
     - low
     - cmp_pair has complementary NMOS and PMOS pairs biased at the decision point.
     - wake, channel and psrr benches load VTH with cmp_pair
   * - R6
     - Ending the start-up sink and a 4x op-amp boost together at the fall of PRE steps GATE by 37
       to 87 mV and drops the core current to a quarter at ss -40 C and ff 85 C.
     - high
     - The start-up's detector alone ends the sink. bgr_opamp is never boosted. refbuf's boost ramps
       off over about 100 ns. The core loop is sized at slow and its margin checked at fast.
     - wake bench at every corner; the sweep of PRE width is a later make target
   * - R7
     - With the npn devices off, VA equals VB, and a release threshold near VTn lies below the true
       VA at ss -40 C. An op-amp offset of the wrong sign can then hold VBG near 0.2 V.
     - high
     - R2b is 3% below R2a so the op-amp always sees a signal towards the true state. The
       detector is an NMOS whose gate is on VA (release near 0.3 V at typical), not a VBE replica,
       because an npn detector saturates and loads VA. Whether 0.3 V is enough under mismatch at
       the slow corner is still open.
     - startup row at every corner; the 30-seed startup sweep is a later make target
   * - R8
     - After a long sleep at ff 85 C an undefined first-stage output drifts low, the output device
       holds GATE at VDD against the start-up, and wake-up takes hundreds of microseconds.
     - high
     - Every high-impedance node has a sleep level, and each first-stage output sleeps at the level
       that turns its output device off (VDD in bgr_opamp, VSS in refbuf, whose output device is
       NMOS).
     - wake bench, from the sleep operating point and from the opposite rail
   * - R9
     - A comparator tail on the measured supply breaks the 500 nA power-down limit, and its
       current was not in the active budget.
     - medium
     - cmp_pair runs from its own bench supply VDDC. The supply rows measure strobe_ref's VDD pin,
       which includes the ladder.
     - supply bench
   * - R10
     - The models configuration has no DRC, LVS or extraction, so a planted layout fault has
       nothing to fail.
     - medium
     - The drawn bandgap gets its own configuration of kind analog, where the layout fault is
       planted against LVS.
     - not built yet (listed in signoff/pending)
   * - R11
     - With GATE held against VSS, VDD moves the R4 leg with about 18 dB of gain, and 40 dB of loop
       gain leaves VBG at -22 dB of rejection.
     - high
     - bgr_opamp's second stage is a PMOS common source from VDD with its Miller capacitor to GATE,
       so GATE follows VDD.
     - psrr bench, which prints gate_follow beside psrr_db
   * - R12
     - A combinational drop of the sequencer's outputs and an unsynchronised wake let a short low
       pulse re-enable the channel without PRE or the full count.
     - high
     - Two-flop synchroniser, outputs from flops, count cleared on any sampled low of wake, reset
       asserted asynchronously and released synchronously.
     - not built yet (listed in signoff/pending)
   * - Q1
     - IBN is mirrored from GATE. If it also biases bgr_opamp's second-stage sink, a rise of GATE
       lowers the sink current and raises GATE further, a positive loop gain near the ratio of the
       two PMOS devices' gm/ID (0.7 to 1) that can use up the core loop's phase margin.
     - high
     - bgr_opamp takes no bias from IBN. Its tail is an rppd string from the pair's common
       source, and its output sink an rppd string under an NMOS cascode on VA, so both currents
       are VA less one VGS over rppd and GATE does not set them. With an IBN-mirrored sink the
       margin had been 30 degrees at typical and 21 at fast.
     - loop_core bench, which breaks the loop at GATE with the IBN path live
