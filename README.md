# strobe-ref

strobe-ref is the threshold reference for one comparator of a 4-bit flash converter in a spectrometer receiver, on IHP SG13G2. A current-mode (Banba) bandgap on npn13G2 makes 0.4 V, a PMOS-input two-stage Miller buffer scales it by 1 or 2, and an 8-bit voltage-mode R-2R ladder in rppd divides the buffered reference down to the comparator's threshold. The receiver sleeps between scans, so the channel is powered down between them and must give a threshold within 0.4% of its final value 2 us after enable, without trim. A precharge pulse (PRE, 0.5 us from the enable edge) arms the start-up's sink, so the core leaves its zero-current state within tens of nanoseconds of the enable edge, and a detector that compares VA with the VBE of a replica npn ends the sink, whatever the width of PRE.

Supply is 1.08 to 1.32 V on sg13_lv devices, and temperature runs from -40 to 85 C.

```
             EN  PRE                               RANGE        B[7:0]
              |   |                                  |             |
        +-----+---+------------------------+    +----+-----+   +---+----------+
 VDD ---| bgr_startup       bgr_opamp      |    | refbuf   |   | dac_r2r      |
        |       \             |   ^  ^     |VBG |          |VREF| 8-bit R-2R  |VTH   +----------+
        |        +---> GATE   |   VA VB   -+--->| PMOS in  +--->| rppd, 40 k  +----->| cmp_pair |
        |           bgr_core (Q1 1x, Q2 8x)|    | Miller   |   | TG switches  |      | (bench)  |
 VSS ---|           IBN -------------------+--->| x1 / x2  |   |              |      +----------+
        +------------ bandgap -------------+    +----------+   +--------------+
                                    strobe_ref (one channel)
```

## Blocks

| Block | Source | Ports |
|---|---|---|
| bgr_core | cells/bgr_core.sch | VDD VSS ENB GATE VA VB VBG IBN |
| bgr_opamp | cells/bgr_opamp.sch | VDD VSS ENB INP INN OUT |
| bgr_startup | cells/bgr_startup.sch | VDD VSS EN PRE GATE VA |
| refbuf | cells/refbuf.sch | VDD VSS ENB RANGE VIN VOUT IBN FB INN |
| dac_r2r | cells/dac_r2r.sch | VDD VSS ENB VREF B0..B7 VOUT |
| cmp_pair (bench load) | cells/cmp_pair.sch | VDDC VSS VINP VINN OUTP OUTN IBIAS |
| bandgap | spice/bandgap.spice | VDD VSS EN PRE VBG IBN |
| strobe_ref | spice/strobe_ref.spice | VDD VSS EN PRE RANGE B0..B7 VTH VBG VREF |

EN high enables the channel, RANGE high selects the 0.8 V range and B7 is the MSB. bgr_opamp takes no bias from IBN (its tail and output sink are set by VA through rppd), and IBN biases refbuf alone. The cascodes of the R4 and IBN legs take their gate from a PMOS replica on a fifth leg that rebuilds VA, so their drains track VA whatever the skew between NMOS and PMOS. refbuf's feedback node (FB) and the inverting input of its pair (INN) are separate ports that strobe_ref joins, so that loop_buf can break the loop there. cmp_pair is the input stage of one flash preamplifier, on its own supply VDDC. It loads the DAC output in every bench and is not part of the IP.

## The drawn bandgap

`bandgap` (core, op-amp, start-up and enable inverter) is drawn by layout/bandgap.tcl, a Magic script that `make` runs from build/layout. It places the kit's generated MOS, rppd and MIM devices and the kit's npn13G2 cell by coordinates, row by row, and draws its own wires. Every pin is lifted to Metal2 and runs straight into the channel beside its row, where each net has its own Metal3 track, and nets that meet several channels are joined by a Metal4 trunk of their own. PRE and the start-up's inverted PRE keep an empty track and trunk slot on each side, because their edges otherwise coupled into GATE and moved VBG when PRE fell.

- The nine npn13G2 units form a 3 by 3 array with Q1 in the middle, with substrate ties above and below. The two replica npn devices (the cascode bias leg and the start-up detector) sit in a row of their own beside it.
- The units of R2a, R2b, R1 and R4 are interleaved in one array about its middle, with a dummy at each end. The replica R2a and the op-amp's resistors form a second array, also with end dummies.
- The core mirror (MP1 to MP4) is one array of 5 um fingers in common centroid, with the replica and bias legs at its ends. The op-amp's input pair is interdigitated ABBA.
- Every port is labelled on its Metal4 trunk. Magic writes rppd without its EXTBlock layer, so the script writes one small GDS cell per resistor size that carries it, reads it back read-only and places it over each resistor.

signoff/bandgap.toml (kind analog) runs DRC, LVS and extraction of the block and holds its own row, VBG within 0.1% of its final value at most 1.2 us after the EN edge. In signoff/strobe_ref.toml `bandgap` carries its layout key, so every bench that includes it simulates the extracted netlist, the wake-up row included. loop_core instantiates the parts and breaks the loop between them, so it stays on their schematics and carries the extracted wiring capacitance as bench loads. `make plots` draws doc/plots/bandgap_layout.png from the built GDS.

## Results

All figures come from the `signoff run signoff/strobe_ref.toml` that `.ci/run` made on a clean clone, on the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet. The slow corner is ss, 1.08 V, -40 C with wcs resistors, capacitors and npn, and the fast corner ff, 1.32 V, 85 C with bcs.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Wake-up to 0.4%, mid code, both ranges (us) | at most 2 | 0.67 | 1.28 | 0.74 |
| Drift of the 0.8 V output, box method (ppm/C) | at most 60 | 11.6 | 24.1 | 21.2 |
| Supply rejection at 10 kHz, VTH (dB) | at least 40 | 57.2 | 35.2 (missed) | 62.6 |
| Active current, code 85, 0.8 V range (uA) | at most 150 | 127.7 | | |
| Power-down current (nA) | at most 500 | | | 64.5 |
| Major carry 127 to 128, 30 mismatch samples (LSB) | within 0.5 | -0.13 to +0.16 | | |
| Worst threshold error, 5 codes, both ranges (%FS) | within 2 (typical), 5 | 0.10 | -0.15 | -0.27 |
| Core loop phase margin (deg) | at least 45 | 62.5 | 71.7 | 56.5 |
| Buffer loop phase margin, gain 1 / 2 (deg) | at least 45 | 93.5 / 80.9 | 101.8 / 84.8 | 84.9 / 76.5 |
| VBG 20 us after a 100 us supply ramp (V) | 0.36 to 0.44 | 0.399 | 0.399 | 0.398 |
| Output noise, 1 kHz to 1 MHz, .noise estimate (mVrms, stretch) | at most 0.5 | 0.28 | 0.26 | 0.29 |
| Drift under mismatch, 20 samples (ppm/C, stretch) | at most 100 | 10 to 118 (missed) | | |

Notes on the figures:
- The wake-up figure is the worse of two starts: from the sleep operating point, and from every high-impedance node at the rail opposite its sleep level.
- The buffer's phase margin is read from closed-loop probes at the pair's inputs, because the feedback network is inside the cell. A double-injection probe on a scratch copy of the netlist, outside the project benches and run once at each corner while the buffer was designed, read 12 to 15 degrees less (64 to 80 degrees), still well above 45.
- The noise figure is a small-signal estimate from .noise at the awake operating point.
- The AC and noise benches take their operating point from a transient with a supply ramp, because stepping found a false solution at the slow corner (doc/failures/bench-operating-point.md).

Supply rejection at the slow corner is the one binding row missed so far. Every open item, with its figure and reason, is in `signoff/pending`.

## Use

Tools: ngspice, xschem, Magic, Netgen and KLayout (which signoff drives for LVS and DRC), tclsh with tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command installed on this machine. The layout picture is drawn by KLayout's Python module ($PYTHON_EXE), because KLayout has no Tcl interface. signoff is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists and the bandgap's GDS, and runs the wake bench at the typical corner |
| `make layout` | builds build/layout/bandgap.gds from layout/bandgap.tcl |
| `make test` | runs the Tcl measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make pre_sweep` | runs the wake bench with PRE of 0.3, 0.5 and 1 us at the three corners (recorded in doc/pre_sweep.md) |
| `make crossed` | runs the short benches at the crossed corners of signoff/crossed.toml (recorded in doc/corners.md) |
| `make plots` | draws the layout picture for the documentation |
| `make pending` | prints the open items |

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, with the reason for each size beside the device |
| spice | hand-written levels above the leaves (bandgap, strobe_ref) |
| layout | the Magic script that draws the bandgap |
| benches | plain ngspice decks, one per figure |
| scripts | Tcl measurements (raw-file reader, settling time, box-method drift, worst case) and the layout picture |
| tests | tcltest cases for the measurements, with generated inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design failures, recorded attempts, recorded sweeps and the layout picture |

Netlists, simulation runs and reports are written under `build/` and never committed.
