# toggle_short_peak_mismatch, attempt 1

Change: the start-up redesigned for a bounded kick (sleep clamps on every node that holds charge, a 0.3/7 um kick released at once by the detector, the replica current off once released, ENL at 15 um), with CA at 18 by 18 um.

Figure: the nominal peak alone missed the row at the mixed corners. `signoff sim signoff/crossed.toml toggle --corner sf_mix,fs_mix` on the extraction gave VBG peaks of 1.431 (sf_mix) and 1.449 (fs_mix) times the final value in the wakes with PRE, and 1.327 and 1.353 without, against 1.3. No mismatch run was made of this attempt. The same design met every toggle row at typical, slow and fast (peaks 1.03 to 1.14).

The peak at the mixed corners comes before the detector releases, as the core rises: with MIM capacitors at bcs and npn at wcs, CA is smaller and the Q2 node VE2 larger than at the locked corners, so VB lags VA and the op-amp drives GATE past its final level.
