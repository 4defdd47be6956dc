# toggle_short_peak_mismatch, attempt 2

Change: CA from 18 by 18 um to 19 by 19 um, and the arm without PRE through a 0.3/1 um PMOS in place of 0.3/10 um, so that a wake without PRE still settles within 1.2 us at slow with the larger CA.

Figure: 1.239 to 1.338 over 20 samples at fs_mix, 4 of them over 1.3 (`signoff sim signoff/crossed.toml toggle_short --corner fs_mix --samples 20` on commit 66e2e5c). The wakes settled in 0.72 to 0.88 us, which holds toggle_short_mismatch. Nominally the toggle rows now hold at every corner: peaks 1.27 to 1.29 at the mixed corners and 1.06 to 1.11 at the locked ones.
