# toggle_short_peak_mismatch, attempt 3

Change: CA at 20 by 20 um (and at 25 um), with the arm without PRE left at 0.3/10 um, in scratch runs of a two-wake deck (a first wake and one after a 20 ns sleep, both with PRE) on the extraction of each layout.

Figure: at 20 um the nominal peaks fell to 1.03 to 1.28 over typical, slow, fast, sf_mix, fs_mix and tt at -40 C, but the first wake at slow took 1.39 us to settle within 0.1%, over the 1.2 us of toggle_pre. At 25 um the core did not reach its final state within 2 us at slow, typical and the mixed corners. No mismatch run was made.

The trade that remains: a larger CA keeps VB from lagging VA while the core rises at the mixed corners, but slows the rise at slow, where the op-amp's tail wakes late. A capacitance on VA that tracks VE2's junction capacitance over the corners, such as npn units of the array's dummy ring tied to VA, would move both together and has not been tried.
