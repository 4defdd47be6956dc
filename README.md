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

The figures come from the signoff runs that `.ci/run` made on a clean clone of commit f989171 on 2026-12-20 (26 minutes on 8 cores). The bandgap is simulated from its extraction in every bench but loop_core, and refbuf, dac_r2r and the comparator load from their schematics with estimated wire loads. The slow corner is ss, 1.08 V, -40 C with wcs resistors, capacitors and npn, and the fast corner ff, 1.32 V, 85 C with bcs.

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| Wake-up to 0.4%, mid code, both ranges, both starts (us) | at most 2 | 0.52 | 0.56 | 0.53 | extracted bandgap |
| Drift of the 0.8 V output, box method (ppm/C) | at most 60 | 9.9 | 22.2 | 5.6 | extracted bandgap |
| Supply rejection at 10 kHz, VTH (dB) | at least 40 | 54.5 | 62.3 | 55.9 | extracted bandgap |
| Active current, code 85, 0.8 V range (uA) | at most 150 | 137.9 | | | extracted bandgap |
| Power-down current (nA) | at most 500 | | | 70.0 | extracted bandgap |
| Major carry 127 to 128, 30 mismatch samples, both ranges (LSB) | within 0.5 | -0.15 to +0.19 | | | extracted bandgap |
| Worst threshold error, 5 codes, both ranges (%FS) | within 2 (typical), 5 | 0.24 | 0.42 | -0.07 | extracted bandgap |
| Core loop phase margin (deg) | at least 45 | 60.3 | 54.3 | 53.5 | schematic parts, extracted wiring as loads |
| Buffer loop phase margin, gain 1 / 2 (deg) | at least 45 | 83.4 / 67.7 | 90.1 / 70.3 | 76.2 / 64.3 | extracted bandgap |
| VBG 20 us after a 100 us supply ramp (V) | 0.36 to 0.44 | 0.400 | 0.401 | 0.399 | extracted bandgap |
| VBG 10 us after a 1 us supply ramp, from 0 V (V, own row) | 0.36 to 0.44 | 0.400 | 0.401 | 0.399 | extracted bandgap |
| The same, 30 mismatch samples at slow (V, own row) | 0.36 to 0.44 | | 0.388 to 0.408 | | extracted bandgap |
| VBG within 0.1% after EN, bandgap alone (us, signoff/bandgap.toml) | at most 1.2 | 0.62 | 0.57 | 0.65 | extracted bandgap |
| Output noise, 1 kHz to 1 MHz, .noise estimate (mVrms, stretch) | at most 0.5 | 0.27 | 0.25 | 0.28 | extracted bandgap |
| Drift under mismatch, 20 samples (ppm/C, stretch) | at most 100 | 8.8 to 139.5 (missed) | | | extracted bandgap |

signoff/bandgap.toml passed with zero DRC errors, an LVS match, its settling row held at the three corners and its layout fault caught (SIGNOFF PASS). signoff/crossed.toml held psrr_fs_cold (64.0 dB) and tc_fs (9.9 ppm/C) at fs, 1.08 V, -40 C (SIGNOFF PASS). Everything else in doc/corners.md and doc/pre_sweep.md is a recorded make target, not CI.

Notes on the figures:
- The wake-up figure is the worse of two starts: from the sleep operating point, and from every high-impedance node at the rail opposite its sleep level. It does not depend on the width of PRE (doc/pre_sweep.md).
- loop_core breaks the core loop at GATE with the IBN path live, on the parts' schematics, with the wiring capacitance of the drawn bandgap's extraction added as bench loads. loop_buf breaks the buffer loop between FB and INN with the same double-injection probe.
- The noise figure is a small-signal estimate from .noise at the awake operating point.
- The AC and noise benches take their operating point from a transient with a supply ramp, because stepping found a false solution at the slow corner (doc/failures/bench-operating-point.md).
- The crossed corners (sf and fs at both ends, ff at 1.08 V, ss at 1.32 V, and the MOS corners against the opposite passives) are recorded in doc/corners.md. psrr and tc at fs, 1.08 V, -40 C are rows of signoff/crossed.toml.

The planted circuit fault of this configuration is open: the Miller-capacitor slip made the core loop oscillate, so signoff counted no catch, and it was taken out (signoff/pending). Every open item, with its figure and reason, is in `signoff/pending`.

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
