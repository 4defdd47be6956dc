# seq bench: a channel with NaN outputs passed

The seq bench passed a model whose outputs were NaN throughout. With RANGE driven to z in a copy of benches/seq_tb.sv (commit bbaa971), the model printed its unknown-input error at 5 ns, and the bench then reported 29 windows, 0 failed checks, "VTH within nan% of final while ready" and `failures = 0`.

Three things let it through:

- Every check of VTH was a tolerance, `|error| > tolerance`, and NaN compares false with everything.
- The model's `$error` leaves vvp's exit status at 0, and seq.tcl looked only at the exit status and the figures.
- The model exempted from its error every input that was unknown from time 0 (doc/failures/model-unknown-exemption.md).

seq_tb now counts every sample of VBG or VTH that is NaN as a failure, tests VTH at ready and at the end of a window for NaN before the tolerance, and fails when the model's `error_count` is not zero at the end, which it also prints as `model_errors`. seq.tcl fails on any line that starts with ERROR or FATAL, on a figure that is not a count, and on a missing one (scripts/seq_log.tcl). The tcltest file tests/seq.test runs the bench on a copy patched by tests/cases/seq_range_z.patch and requires it to fail. At commit 7a9ec25 that copy fails on the model's error line, and its seq_tb log holds 5410 failures, 5371 NaN samples and one model error. The bench as committed gives 0 failures, 0 unknown outputs and 0 model errors (`signoff sim signoff/strobe_ref.toml seq --corner typical`).
