# wake_slow, attempt 2

Change: the replica MPR from 0.6/4 to 0.3/8 um (a quarter of the current, so VR trails VA further while the core rises) and the detector's second stage MNY from 1/0.5 to 2/0.5 um (Y falls twice as fast), commit 5501c71, with the layout table to match (DRC and LVS pass, `signoff run signoff/bandgap.toml --only drc,lvs`).

At slow the detector now ends the kick at 0.575 us after EN, once its tail NT is awake, with VA at 0.69 V and VBG at 80% of its final value. The dip after the release is the same size, but it starts 0.135 us sooner.

Figures on commit 5501c71:

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/strobe_ref.toml wake --corner slow --at gain=1` | slow | 0.923 us from sleep, 0.812 us from the opposite rails (1.071 and 0.810 before) |
| `signoff sim signoff/bandgap.toml toggle --corner slow` | slow | 0.982 us with PRE, 1.088 us without, peaks 1.108 and 1.080 |
| `signoff sim signoff/bandgap.toml toggle --corner fast` | fast | 0.943 us with PRE, 0.959 us without, peaks 1.113 and 1.063 |
| `signoff sim signoff/crossed.toml toggle --corner fs_mix` | fs_mix | 0.710 and 0.726 us, peaks 1.317 with PRE (over 1.3) and 1.296 without |

The same crossed runs on commit 9a211c7, whose start-up is that of ffd2c30, give 0.788 and 0.801 us with peaks 1.290 and 1.268 at fs_mix, and 0.821 and 0.832 us with peaks 1.270 and 1.249 at sf_mix.

Scratch runs on the wake deck at slow, with sizes edited in the extracted netlist of commit ffd2c30: MPR at 0.3/8 um alone gave 0.993 us, and with MNY at 2/0.5 um 0.922 us. The same edits on a one-wake copy of the fs_mix toggle deck raised the first wake's peak from 1.284 to 1.310 with MPR alone and to 1.311 with both, so the higher peak comes with the lower replica current, before the release. With the detector's tail source MPT also at 0.6/4 um, the detector released the kick about 0.27 us after EN with VA near 0.4 V, the core collapsed, and the wake took 3.06 us (doc/failures/bgr-startup-early-release.md).

Verdict: not adopted. The wake at slow meets 1.0 us and the locked and slow toggle rows hold, but the peak at fs_mix with PRE misses 1.3.
