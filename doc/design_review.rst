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
     - tc_mismatch stretch row, missed until the revision and met since (T2)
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

Review of the finished channel
------------------------------

The finished channel was reviewed from a clean-clone CI run, the wake bench's waveforms at slow
and fast, and single-corner runs of copies of the project's decks. The revision that followed is
the plan's last section. Figures below name their runs. T4, T8 and E3 to E5 were closed by the
drawing of refbuf and dac_r2r, and their figures come from the clean-clone CI run of 096ba06.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - loop_core linearised at the state that optran left. Its margin moved by 7 degrees with
       optran's step, and from a true DC operating point it was 44.6 degrees at fs, 1.08 V,
       -40 C. psrr, loop_buf and noise also converged only by the transient fallback.
     - high
     - loop_core, loop_buf, psrr and noise are command benches (benches/small_signal.tcl): a
       supply ramp with uic, wrnodev of every node, and the deck's own op, ac or noise from those
       nodesets, with any transient fallback refused (doc/failures/bench-loop-core-ramp-step.md,
       bench-nodeset-convergence.md). CC grew from 1.35 to 2 pF (two 25.5 um MIM units), which
       gave 64 to 75 degrees over the three corners and the eight crossings.
     - pm_core row at three corners, the project's row pm_core_fs_cold in signoff/crossed.toml,
       and doc/corners.md
   * - T2
     - Drift under mismatch 139.5 ppm/C worst of 20 samples, from the single Q1 unit's area draw
       and a MOS term that the record had not counted.
     - medium
     - Q1 as nine npn13G2 units and Q2 as 72, each its own instance, in one common-centroid array.
       The MOS term was split by family (doc/attempts/tc_mismatch-4.md): the core mirror and
       bgr_opamp's load each gave about 17 ppm/C one sigma. The mirror units went from 5/2 to
       2.5/4 um at the same gate area and bgr_opamp's load from 4/1 to 8/2 um, which halve both
       (doc/attempts/tc_mismatch-5.md, D3).
     - tc_mismatch row in CI, and the 100-sample record doc/mismatch.md
   * - T3
     - At fast the npn units run below the VBIC card's stated VBE range of 0.65 to 0.96 V.
     - low
     - Stated in the datasheet. At 85 C a Q2 unit sits at 0.48 V and Q1 at 0.55 V, inside the
       card's Gummel fit (0.3 to 1.04 V). The leg currents were not raised, because the bandgap's
       share of the active current is at its 45 uA budget.
     - tc bench, which prints vbe_q1_hot_v and vbe_q2_hot_v at every corner
   * - T4
     - The active current is 137.9 uA, 36 uA over the plan, because refbuf's class-A source was
       budgeted beside the ladder.
     - medium
     - refbuf's output source went from ten units to seven (56/1 um, 45 uA at typical and 36 uA
       at slow against 22 uA of ladder and divider), its bias leg to half size and its tail to 1.5
       units. A wider sink starved the cascode mirror at fast and was not kept
       (doc/failures/refbuf-wide-sink-headroom.md). The active current is 105.6 uA at typical.
       The bandgap takes 44.1 uA and refbuf 61.5 uA, which includes the ladder's 19.9 uA.
     - i_active row, with the split printed by the supply bench
   * - T5
     - The model accepted unknown and impossible inputs without a word.
     - medium
     - An unknown input gives one error and NaN outputs, a supply or temperature outside the
       operating range a warning, and VBG collapses below vdd_min_v, which the model bench takes
       from a slow supply ramp of the bandgap (doc/model.md).
     - model_check, the model's own Icarus testbench (28 cases), which `make test` runs
   * - T6
     - The model's timing came from the typical file alone, faster at slow conditions than at
       typical.
     - medium
     - `make model_params` writes model/typical.params, slow.params and fast.params. The file a
       simulation names sets the timing, and the datasheet and doc/model.md say so.
     - model bench at each corner (model_agreement row)
   * - T7
     - The datasheet's overshoot figure held at slow only. VTH peaked at 2.9 times its final value
       at fast in the 0.4 V range.
     - low
     - The wake bench prints vth1_peak_ratio and vth2_peak_ratio, and the datasheet quotes the
       worst from sleep.
     - wake bench figures
   * - T8
     - Only the bandgap is drawn. The carry row rests on the schematic ladder.
     - medium
     - refbuf and dac_r2r are drawn (layout/refbuf.tcl, layout/dac_r2r.tcl), each with a
       configuration of kind analog, and carry their layout keys in signoff/strobe_ref.toml and
       signoff/crossed.toml, so every bench that contains them simulates their extraction.
     - carry row over 30 samples on the extracted ladder and buffer, signoff runs of
       signoff/refbuf.toml and signoff/dac_r2r.toml
   * - E1
     - Four times the core mirror's gate area would put GATE's pole near 1 MHz and sink the loop.
     - high
     - The mirror keeps its gate area (22 units of 10 um2). Its units became 2.5/4 um for a
       quarter of the W/L, which halves the legs' mismatch without moving GATE's pole (D3). The
       review's estimate that the mirror adds only 1 ppm/C did not hold: the R4 leg's ratio to
       the core legs, in moderate inversion, changes with temperature, and gave about 17 ppm/C
       one sigma before the change.
     - pm_core row and doc/corners.md on the redrawn core, with loop_core's loads from its
       extraction (GATE 238, VA 152, VB 71, VBG 52, IBN 64 and VE2 446 fF)
   * - E2
     - Single replica npn devices sit VT ln k above a k-unit Q1.
     - high
     - The cascode replica Q5 and the start-up replica QR are nine-unit groups in the array.
     - startup_step rows (30 samples at slow included), and the tc bench's R4-drain print
   * - E3
     - The ladder's rules are in ohms, and extraction is capacitance only.
     - medium
     - Each leg's paths to VREF and to VSS are drawn alike, and layout/dac_r2r.tcl prints them
       from the geometry: 12.1 to 20.0 Ohm each, with no difference between a leg's two paths.
       layout/refbuf.tcl prints the output and feedback wires (38.8 to 59.5 Ohm, most of it single
       vias), and the feedback is taken at the VOUT pin. strobe_ref carries 6.6 Ohm and 30 fF on
       VREF and 5.9 Ohm and 40 fF on the ladder's own VSS return, and the benches that place the
       blocks directly carry the same.
     - carry row and the layout scripts' printed resistances
   * - E4
     - A smaller class-A source breaks refbuf's 50 Ohm rule.
     - medium
     - The sink stays at 10/1 um and the source at seven units (T4). At gain 2 the output
       resistance is 28.9 Ohm at slow and 33.8 Ohm at fast (carry bench, nominal, signoff sim at 006b39b)
       and 37.9 Ohm at sf, 1.32 V, 85 C on the schematic refbuf. loop_buf gives at least 59.3
       degrees at codes 0, 85 and 255 in both ranges at the three corners.
     - carry bench's rout print, pm_buffer and the project's row pm_buffer_code_ends
   * - E5
     - A row on refbuf or dac_r2r alone would need an ideal source ahead of it.
     - low
     - refbuf_gain drives refbuf from the drawn bandgap, and ladder_weights drives the ladder from
       the drawn bandgap and refbuf. The comparator pair, which is never drawn, is left out of the
       ladder's own bench, whose figures are static.
     - rows refbuf_gain of signoff/refbuf.toml and ladder_weights of signoff/dac_r2r.toml

The 72-unit Q2 array brought a failure the review had not listed: its junction capacitance held
VB above VA while the core wound down after the start-up's kick, and at tt, -40 C the core
collapsed and restarted every 0.5 us. CA, 0.34 pF on VA, balances the two nodes
(doc/failures/bandgap-q2-array-collapse.md). The tc bench, which wakes the channel at every
temperature from -40 to 85 C, covers it.

Review of the revised bandgap
-----------------------------

The revised bandgap was reviewed from a clean-clone CI run of bbaa971, from single-corner runs of
copies of the project's decks on the schematic and on the extraction, and from the same decks run
on a public Banba bandgap on this kit. A fourth part of the review, on the plan for fifteen
ladders on one reference, found V11. Figures below name their runs, and the start-up's are from
`signoff sim` of signoff/bandgap.toml and signoff/crossed.toml on the extraction at the commit
that the README's CI run names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After a 200 ns sleep at sf, 1.08 V, -40 C with resistors and npn wcs and capacitors bcs,
       the schematic core fell into a relaxation oscillation (VBG 0.15 to 0.84 V every 0.11 us)
       because VR kept its charge through the sleep and the detector re-armed on the ringing.
       On the extraction VBG peaked at 2.2 to 2.7 times its final value at every corner.
     - high
     - Every start-up node that holds charge is clamped in sleep, and so are VA, VB, the core
       replica's node and the op-amp's ND and NZ. The replica current stops once the detector
       has released, so VR falls to the floor's level and only a collapse re-arms the kick. The
       kick is a 0.3/7 um sink released at once, ENL holds N1 for about 50 ns, and CA is 19 um
       so that VA is as slow as the drawn VE2 (doc/failures/bgr-startup-rearm-ringing.md,
       bgr-startup-kick-overshoot.md).
     - toggle rows at typical, slow and fast (signoff/bandgap.toml) and at sf_mix and fs_mix
       (signoff/crossed.toml), toggle_short over 20 samples at fs_mix, the dip bench, the
       kick_length fault, and the schematic toggle in `make crossed`
   * - V2
     - Without PRE the schematic bandgap took 1.327 us to 0.1% at slow.
     - medium
     - The arm without PRE goes through a 0.3/1 um PMOS, so the weak kick starts within tens of
       nanoseconds either way.
     - toggle_nopre and toggle_nopre_mix rows, each wake to 1.2 us
   * - V3
     - The npn units run below the card's stated 0.65 V of VBE at 25 C too.
     - low
     - The tc bench prints VBE of Q1 and of a Q2 unit at 25 and 85 C, and the datasheet states
       that the curves from room temperature up rest on the card's Gummel fit.
     - tc bench (vbe_q1_room_v, vbe_q2_room_v), tests/tc_post.test
   * - V4
     - The sequencer bench passed a channel whose outputs were NaN.
     - high
     - NaN samples of VTH and VBG and any model error fail seq_tb, and seq.tcl fails on an ERROR
       line or an unparsed figure. The raw-file reader refuses nan and inf values.
     - seq_bench row, tests/seq.test (RANGE driven to z must fail), tests/measure.test
   * - V5
     - The model exempted every pin unknown from time 0, for ever.
     - medium
     - Only en and pre are exempt, each until it is first known, and pins are judged from 1 ps
       after time 0 (doc/failures/model-unknown-exemption.md).
     - model_check (40 cases)
   * - V6
     - The model missed a supply collapse and a non-finite supply or temperature.
     - medium
     - A warning of its own below vdd_min_v, and a non-finite vdd or temp counts as unknown.
     - model_check
   * - V7
     - The small-signal benches compared only VBG with the ramp's end.
     - medium
     - Every main net (VBG, VA, VB, GATE, IBN, N1, OUT, refbuf's OUT1, VREF, VTH) is checked
       right after op, and the run stops there, so the log names the state.
     - loop_core, loop_buf, psrr, noise rows, tests/op_state.test
   * - V8
     - The psrr deck's supply was ideal.
     - low
     - VDD through 5 Ohm, with the rejection taken at the VDD pin.
     - psrr row
   * - V9
     - A plain op of the bandgap, as an integrator runs it, fell back to a transient.
     - high
     - Nodesets in spice/bandgap.spice on the main nets and on the start-up detector's released
       state, and in spice/strobe_ref.spice on refbuf's nets (doc/failures/bench-plain-op.md).
     - op_bandgap and op_channel rows at typical, slow and fast; op_bandgap is open at fast
       after three recorded attempts of nodesets (doc/attempts/op_bandgap-1.md to -3.md,
       signoff/pending)
   * - V10
     - The README said nothing was open while T4, T8 and E3 to E5 were.
     - low
     - signoff/pending holds a row of the project's own for each of them.
     - signoff/pending
   * - V11
     - The ladder's bit drivers turned a leg's pull-down on while its gate's NMOS half still
       conducted. From an ideal VREF at fast a 255-to-0 step drew 3.74 pC. On refbuf, VREF fell to
       VSS in the 0.4 V range at every corner, while the charge stayed at 0.10 to 0.34 pC.
     - high
     - Break-before-make drivers, PD = NOT(ON or (B and EN)) and ONB = NAND(B, EN, PDB), in eight
       identical slices (doc/failures/dac-driver-overlap.md). The 255-to-0 charge is now -0.021
       to 0.179 pC and VREF's dip 97 to 364 mV.
     - dac_step bench at typical, slow, fast and the eight crossings. The dac_step_charge row did
       not fail on the old drivers, because VREF collapsed and little charge crossed the probe,
       so only the printed dip shows this fault on the real buffer.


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
   * - D3
     - The core mirror's units are 2.5/4 um, not 5/2 um, and bgr_opamp's load is 8/2 um with its
       output device MP3 at 24/2 um, where they were 4/1 and 12/1 um.
     - The plan kept the mirror as it was, because four times its gate area would have put
       GATE's pole near 1 MHz. The gate area is unchanged, so the pole stays, and the loop's
       crossover fell with the mirror's gm (2.1 to 3.8 MHz over the corners). The larger MP3
       loads N1 and brought the RZ pole closer, which cost 11 degrees at typical until CC grew to
       2 pF. The case the plan guarded against is the core loop's margin, and pm_core holds 64 to
       75 degrees at the three corners and the eight crossings. The wake-up at slow is 0.71 us on
       the extracted core.
