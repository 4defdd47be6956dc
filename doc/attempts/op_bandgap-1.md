# op_bandgap, attempt 1

Change: nodesets inside `.subckt bandgap` on GATE, VA, VB, VBG, IBN, the op-amp's N1 and the start-up detector's released state (VR, NT, CS, RS, DM at their levels, X and DN high, SN low), all at their slow-corner values.

Figure: `signoff sim signoff/strobe_ref.toml op --corner typical,slow,fast` at commit 8238b22 gave op_bandgap 1, 1 and 0 at typical, slow and fast. At fast the first Newton attempt, dynamic and true gmin stepping and source stepping failed, and the transient fallback stopped on "timestep too small". op_channel was 1 at all three corners with the same nodesets and refbuf's own.

Verdict: missed at fast. These nodesets stay in spice/bandgap.spice, because they are the only set found that converges at typical and slow.
