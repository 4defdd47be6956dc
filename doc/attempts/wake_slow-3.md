# wake_slow, attempt 3

Change: the replica MPR at 0.3/4 um, half way between attempt 2 and the design before it, with the detector's second stage MNY kept at 2/0.5 um, commit b6b6222, with the layout table to match (DRC and LVS pass, `signoff run signoff/bandgap.toml --only drc,lvs`). A scratch run of the same edit in the extracted netlist of commit ffd2c30 gave 0.959 us at slow, with the kick ended at 0.575 us after EN and VA at 0.67 V.

Figures on commit b6b6222:

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/strobe_ref.toml wake --corner slow --at gain=1` | slow | 0.957 us from sleep, 0.811 us from the opposite rails |
| `signoff sim signoff/crossed.toml toggle --corner fs_mix` | fs_mix | 0.706 and 0.721 us, peaks 1.306 with PRE (over 1.3) and 1.285 without |
| `signoff sim signoff/crossed.toml toggle --corner sf_mix` | sf_mix | 0.772 and 0.785 us, peaks 1.285 with PRE and 1.265 without |

Verdict: not adopted, and the start-up is back at its sizes of commit ffd2c30 (commit 9a211c7). The peak at fs_mix with PRE misses 1.3 by less than in attempt 2 (1.290 on commit 9a211c7, see attempt 2), but still misses. The other rows were not run on this commit.

In all three attempts the slow wake is set by the release. Ended at once, the kick leaves a dip that the op-amp takes about 0.3 us to recover at slow, and a release before Q1 conducts lets the core collapse (doc/failures/bgr-startup-early-release.md). Each lower replica level raised the fs_mix peak, which sits close to 1.3 on the design as it is. A faster wake at slow needs an op-amp that can take over the kick's current sooner (its tail and output sink carry less than half their final current until VA passes 0.5 V), or a threshold that judges the core's state while it rises instead of relying on the detector's slow tail.
