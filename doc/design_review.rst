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
     - The start-up's detector alone ends the sink. bgr_opamp is never boosted. refbuf has no boost
       at all (see D1). The core loop is sized at slow and its margin checked at fast.
     - wake bench at every corner, and the recorded PRE-width sweep (make pre_sweep,
       doc/pre_sweep.md)
   * - R7
     - With the npn devices off, VA equals VB, and a release threshold near VTn lies below the true
       VA at ss -40 C. An op-amp offset of the wrong sign can then hold VBG near 0.2 V.
     - high
     - R2b is 3% below R2a so the op-amp always sees a signal towards the true state. The
       detector compares VA with the VBE of a replica npn13G2 fed 1/160 of a core leg, so the
       state with the npn devices off cannot release it (S3).
     - startup row at every corner, and the project's rows startup_step (three corners) and
       startup_step_mismatch (30 samples at slow)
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
     - signoff/bandgap.toml: DRC, LVS, extraction, the bandgap_settle row and the layout fault
       tests/faults/q1_base_to_q2.patch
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
     - seq bench (seq_bench and seq_reset rows): wake toggled during the count and during pre,
       5 ns glitches, wake held through reset, reset in a count, wake edges on and off clock
       edges, 0 failures over 29 enable windows and 0 unknown outputs in the clean-clone CI run
       of d314c6e. The planted kept-count fault fails it with 106 failures. The duty bench runs
       the same RTL in front of the transistor channel at every corner.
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

Review of the first cut
-----------------------

The first cut was reviewed from a clean-clone CI run, the wake bench's waveforms at each corner
and copies of the psrr and tc decks run at crossed corners. The findings and their fixes are
below. Figures quoted for them come from the runs named in the README and in doc/pre_sweep.md
and doc/corners.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss, 1.08 V, -40 C from sleep: VBG stayed near zero until 1.3 us, and the wake-up took
       1.28 us. Two faults added up. PRE reached the start-up's sense node only through an NMOS
       follower, and the cascode gate VC had no pull-down of its own (it was mirrored from IBN,
       which only flows once the cascodes conduct), so VBG waited for VC after VA had settled.
     - high
     - PRE arms the sink through PMOS switches that swing to VDD. VC is pulled down by MNS,
       mirrored from its own leg MP6 and the diode MND, so it no longer waits for IBN. The
       op-amp's first-stage output is held at VDD for about 0.1 us after enable, so its output
       stage cannot hold GATE against the sink (doc/failures/bandgap-opamp-output-holds-gate.md).
     - wakeup row on the extracted bandgap, bandgap_settle row in signoff/bandgap.toml
   * - S2
     - ff, 1.32 V, 85 C: the fall of PRE cut the sink as a step and dropped VBG from 0.40 to
       0.32 V, and refbuf's boost release moved VTH by about 1.3%.
     - high
     - The detector alone ends the sink: it opens the arm path at the sense node, and the sink
       then ramps off. refbuf's boost is removed (D1). PRE's own inverter in the start-up rises
       slowly, so what its edge couples into GATE in the drawn block is absorbed by the loop.
     - recorded PRE-width sweep (make pre_sweep, doc/pre_sweep.md)
   * - S3
     - ss, 1.08 V, -40 C, supply step, EN high, no PRE: the core had not started 60 us later.
     - high
     - The detector compares VA with the VBE of a replica npn13G2 fed 1/160 of a core leg plus
       a floor current, through a two-stage comparator with a full-swing output. The state with
       the npn devices off cannot satisfy it.
     - project rows startup_step (three corners) and startup_step_mismatch (30 samples, slow)
   * - S4
     - D3 - VA was VSG(PMOS) - VGS(NMOS): 74 mV at fs, 1.08 V, -40 C (32.1 dB), 59 mV at ss
       (35.2 dB), and 31.6 ppm/C at fs, 1.2 V.
     - high
     - A fifth leg rebuilds VA on a replica npn and a copy of R2a, and a PMOS diode at the
       cascodes' current density sets VC from it, so D3 - VA is a matched VSG difference.
       bgr_opamp's output-sink cascode MNC is 4/1 um, with 50 mV more headroom at fs.
     - psrr row, and the project's rows psrr_fs_cold and tc_fs in signoff/crossed.toml
   * - S5
     - MOS fingers of 20 um, beyond the width the sg13_lv models scale to.
     - medium
     - Every finger is 10 um or less. The core mirror is drawn as 5 um fingers, as in the
       schematic.
     - every row, on the extracted bandgap
   * - S6
     - Drift under mismatch 117.6 ppm/C worst of 20 samples, attributed to the op-amp offset.
     - medium
     - The input pair is now 12/3 um, which cut the offset from 3.7 to 1.25 mV. The drift under
       mismatch is now set by the npn area mismatch of the single Q1 unit, which the 3 by 3
       array cannot average (doc/failures/bandgap-npn-mismatch-drift.md).
     - tc_mismatch stretch row, still missed and listed in signoff/pending
   * - S7
     - The buffer's phase margin was a closed-loop estimate, 12 to 15 degrees optimistic.
     - medium
     - refbuf brings out FB and INN, which strobe_ref joins. loop_buf breaks the loop between
       them with the double-injection probe.
     - pm_buffer row
   * - S8
     - carry and loop_buf fed refbuf from an ideal 0.4 V source and an ideal IBN.
     - medium
     - Both benches run from the real bandgap, with the operating point from a ramped transient
       and a check that it is the awake state.
     - carry and pm_buffer rows
   * - S9
     - bgr_opamp had two unused ports, PRE and IBN.
     - low
     - Removed. Its ports are VDD VSS ENB INP INN OUT.
     - LVS of the drawn bandgap
   * - S10
     - A binary raw file was refused as having no Values section.
     - low
     - The reader names a binary file as such.
     - tcltest case raw-binary

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Departure
     - Reason, and the case the plan's way guarded against
   * - D1
     - refbuf has no precharge boost and no PRE port.
     - The boost was meant to slew VREF within the 0.5 us budget at slow. Run at four times its
       tail current, the buffer sat 1.1% low, PBIAS lagged VBG by about 100 ns, and the tail's
       step at release moved VBG by 8 mV through the pair's gate capacitance, whatever the
       ramp (doc/failures/refbuf-tail-boost.md). Without it, VREF follows 2 x VBG within 0.09%
       at slow from 100 ns after VBG is within 1%, so the buffer is not what sets the wake-up.
       The wakeup row at slow, in both wake cases and both ranges, is the case that covers it.
   * - D2
     - No MOS device in the drawn bandgap is narrower than 0.3 um, and the start-up's floor
       and tail sources are 0.3/30 um where they were 0.15/30 um.
     - The kit generator's own gate contact fails Metal1 spacing at 0.15 um
       (doc/failures/layout-narrow-devices.md). The floor currents double, which the
       startup_step rows cover.
