# model_dac: an ngspice note inside a bit-weight line

## What failed

The model_dac bench reads dac_r2r's bit weights from 18 operating points of benches/model_dac_weights.sp, one `dac_zero` or `dac_bit` line each. In the clean-clone CI run of commit dac7514 the msb_leg_length fault was not counted. On the patched ladder at fast, the line of bit 1 in the 0.8 V range read `dac_bit 1 1 0.Note: Starting dynamic gmin stepping`. blocks::tagged refused it, as it must, so model_dnl gave no value at fast.

## Cause

ngspice writes the deck's echo lines to stdout, which is buffered, and its gmin-stepping notes to stderr, which is not. The bench sends both to one log, so a note from the next operating point can land wherever the stdout buffer happened to be flushed. The product's ladder needs gmin stepping too (15 to 18 notes at slow and fast), so the same split could hit the product's own run.

## Fix

The deck keeps every figure in a vector and echoes the 18 lines only after the last operating point, when no note can follow. A slot that no operating point set is printed as `unmeasured`, which the parser refuses. Two tcltest cases in tests/model_fit.test hold a split line and an unmeasured one.

`signoff sim signoff/strobe_ref.toml model_dac --corner typical,slow,fast` gave these figures at commit ffd2c30 and with the change on top of it:

| Corner | model_dnl before (LSB) | model_dnl after (LSB) | msb_leg_length before (LSB) | msb_leg_length after (LSB) |
|---|---|---|---|---|
| typical | 0.0246 | 0.0246 | 1.8367 | 1.8367 |
| slow | 0.0365 | 0.0365 | 1.8303 | 1.8303 |
| fast | 0.0624 | 0.0624 | no value, split line | 1.805 |

Every `dac_zero` and `dac_bit` line of the product's runs is the same before and after. The fault's runs are on a scratch copy with tests/faults/msb_leg_length.patch applied and `make netlists` rebuilt.
