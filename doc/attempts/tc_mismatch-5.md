# tc_mismatch, attempt 5

Change: the core mirror's units from 5/2 um to 2.5/4 um at the same gate area (a quarter of the W/L, so twice the overdrive), and bgr_opamp's load from 4/1 um to 8/2 um with its output device MP3 from 12/1 um to 24/2 um, at the load's current density, so that the op-amp's systematic offset stays as it was. Attempt 4's split by family put about 17 ppm/C one sigma on each of these two.

Figure: 7.8 to 54.8 ppm/C over 20 samples at typical, 1.2 V, on the extracted bandgap (`signoff sim signoff/strobe_ref.toml tc --corner typical --samples 20` on commit 3db2585, the circuit of this attempt before CC grew, which does not move a DC figure). On the schematic with the seeds of attempt 4 the same change gave 7.7 to 82.7 ppm/C, against 15.0 to 99.2, and the one-sigma linear-fit slope of VBG fell from 47 to 40 ppm/C. The extracted netlist orders its devices differently, so its 20 samples are other draws than the schematic's, and doc/mismatch.md records 100 of them.

Scratch runs with mismatch in one group at a time gave 9.4 ppm/C one sigma for the mirror of 2.5/4 um units (17.3 before). A load of 8/4 um with MP3 left at 12/1 um cut the op-amp group from 16.1 to 2.8 ppm/C but moved the nominal drift by 35 ppm/C through the systematic offset, which is why the change kept moves MP3 to the load's density. No group run was made of the change kept. The npn term of about 23 ppm/C is left, and nine units cannot lower it further.
