# Plain operating point of the hand-written levels

## What failed

An integrator who includes spice/bandgap.spice and runs `op` with EN high and PRE low gets no DC operating point at typical. The op bench (benches/op.tcl) runs that case on the leaf schematics with DC supplies and compares every main net with the end of a 100 us supply ramp. On the levels of commit 7a9ec25, which held no nodesets, `signoff sim signoff/strobe_ref.toml op` gave:

| Corner | bandgap alone | strobe_ref, mid code, 0.8 V range |
|---|---|---|
| typical | Newton, gmin and source stepping fail, transient fallback | dynamic gmin stepping |
| slow | Newton, gmin and source stepping fail, transient fallback | dynamic gmin stepping |
| fast | dynamic gmin stepping | dynamic gmin stepping |

The fallback landed within 1 mV of the awake state in these runs, but it is refused, because it is no DC solution and depends on the deck. With PWL supplies it solved the circuit at their time-0 value of 0 V, and with nodesets on the main nets alone it stopped on "timestep too small".

## Cause

The log shows "The temperature limiting function received NaN" before the steppings fail. ngspice starts each npn13G2 junction at its critical voltage, and the self-heating of the units whose bias is not pinned runs away in the first iterations. Scratch runs of the plain op with nodesets inside `.subckt bandgap`, at the three corners:

- GATE, VA, VB, VBG, IBN and bgr_opamp's N1, with or without more core and op-amp nets and the core's thermal nodes, never converged at typical. The fallback then stopped on "timestep too small" in Q1 instead of landing.
- The same nets together with nine of bgr_startup's nets (VR, FA, FB, FC, NT, TT, TU, CS, TS) converged at all three corners, by Newton iteration at typical and slow and by gmin stepping at fast, with values from the slow corner. With values from the typical corner, the main nets and every net of the start-up converged at typical and fell back at slow.
- The start-up's nets alone, without the main nets, did not converge at typical.

With the start-up's nodesets, strobe_ref at typical failed again until refbuf's nets had nodesets too. VREF is 0.4 or 0.8 V by range, so it gets none, and the feedback node BFB, at 0.4 V in either range, stands in for it.

## Fix, and what is still open

spice/bandgap.spice holds nodesets on GATE, VA, VB, VBG, IBN and xamp.N1, and spice/strobe_ref.spice on BFB and refbuf's OUT1, PBIAS, TAIL, MIR and NCAS, all at their slow-corner values. The start-up's nets have none, because bgr_startup is being redrawn and its nets will change. At commit 05eb9b5 the op bench gives:

| Corner | op_bandgap | op_channel | channel VTH (V) | channel supply (uA) |
|---|---|---|---|---|
| typical | 0, fallback stops on timestep too small | 1 | 0.400757 | 137.33 |
| slow | 0, fallback | 1 | 0.40145 | 118.85 |
| fast | 1 | 1 | 0.399753 | 156.15 |

The same bench on a scratch copy of 05eb9b5 with the nine start-up nodesets added gave 1 for both rows at all three corners, with the bandgap alone at 0.399913 V and 44.29 uA at typical, and every main net within the 6 digits printed of the ramp's end. op_bandgap stays on the pending list until the redrawn start-up gets its own nodesets.

In the 0.4 V range (RANGE low), strobe_ref with these nodesets still fell back at slow in a scratch run. The op bench runs the 0.8 V range only.

## Nodesets under uic

ngspice takes a `.nodeset` as the initial condition of a transient run with `uic`, which a two-element RC deck confirmed. The first reference ramp of the op bench read the levels with their nodesets, so at slow the bandgap started with VA at 0.73 V and N1 at 0.60 V while VDD was 0 V. It ended the 120 us ramp in the zero-current state with the start-up's sink on: N1 kept 0.50 V with the op-amp's tail off, so its output device MP3 held GATE at 0.767 V against the sink. A real power-up starts N1 at 0 V, and the ramps from 0 V start at every corner, but the state is the one that the op-amp's sleep level on N1 guards against (doc/failures/bandgap-opamp-output-holds-gate.md), and a fast supply dip could leave N1 charged in the same way.

The benches that ramp with `uic` (small_signal.tcl and the op bench's reference) now read copies of the levels without nodesets (blocks::without_nodesets). At 05eb9b5 loop_core, loop_buf and noise gave the same figures as at bbaa971 at typical and fast, psrr the same within 0.05 dB after its change to a 5 Ohm supply, and wake and tc the same at typical. A transient of the levels with `uic` that must start from 0 V needs the nodeset lines removed or its own `.ic` lines.

## Fast corner after the start-up's 0.3/1 um arm

Since the start-up's arm without PRE became a 0.3/1 um PMOS (commit 66e2e5c), spice/bandgap.spice carries nodesets on the start-up detector's released state as well (VR, NT, CS, RS, DM at their levels, X and DN high, SN low), all at slow-corner values. At commit 8238b22, `signoff sim signoff/strobe_ref.toml op --corner typical,slow,fast` gave:

| Corner | op_bandgap | op_channel | bandgap VBG (V) | bandgap supply (uA) | channel VTH (V) | channel supply (uA) |
|---|---|---|---|---|---|---|
| typical | 1 | 1 | 0.39991 | 44.066 | 0.40076 | 137.1 |
| slow | 1 | 1 | 0.40085 | 40.596 | 0.40145 | 118.65 |
| fast | 0, fallback stops on timestep too small | 1 | | | 0.39974 | 155.89 |

We then ran the plain op of the bandgap alone 180 times (143 of them at fast) in copies of that run's folders, with only the nodeset lines changed, and stopped each run at "Transient op started":

- The same nets at their fast-corner values converged at fast by dynamic gmin stepping and fell back at typical and slow. Values from the typical corner fell back at fast.
- Every value moved from its slow towards its fast value by the same fraction, in steps of 0.025 up to 0.65 and of 0.1 up to 0.9, converged at fast only at 0.075 and 0.6. Both fell back at slow.
- Starting from either corner's values, moving one group (the core's nets, N1, the start-up's nets, or GATE alone) to the other corner's values made the op fall back at the starting corner. No nodesets at all fell back at fast.
- Adding the core's VE2 and replica node (xcore.VR) at slow values, with or without other core and op-amp nets, converged at fast in 7 of the 17 sets tried, and every one of the 7 fell back at slow. Adding the start-up's floor strings (FA, FB, FC, TT, TU, TS, BS) at slow values kept typical and slow and fell back at fast.
- One further run at fast with a nodeset in the deck on every node of the fast ramp's end (318 of them, at their own values) still needed gmin stepping.

At fast the first Newton attempt failed with every set tried, and the fast logs we read hold the npn13G2 card's "temperature limiting function received NaN". Whether gmin stepping then lands depends on every value in a way we found no trend in, while slow converges only from values close to its own state. No set of constant nodesets that we tried converged at all three corners, so the nodesets stay as they were and op_bandgap stays on the pending list. The channel's op, with refbuf's nodesets as well, converges at all three corners, at fast by gmin stepping. We did not try a change to the circuit.
