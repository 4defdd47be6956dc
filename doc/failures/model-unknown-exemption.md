# Model: unknown pins exempt for good, and a collapse without its warning

The model's unknown-input error had two gaps, seen in scratch Icarus runs of the model at commit bbaa971 with model/typical.params:

- Every pin that was unknown from time 0 was exempt from the error, and the exemption never ended. With b never driven, a whole wake gave no error while VBG and VTH stayed NaN. The check at time 0 also ran once, early in the time step, so a pin made unknown later in time step 0 was not seen until another input changed.
- VDD taken from 1.2 to 0.5 V while awake gave one warning, on leaving the range at 1.0 V, and VBG then fell to 0 V below `vdd_min_v` without the collapse warning that doc/model.md described, because both shared one excursion flag. An infinite VDD or temperature passed the NaN test (`x != x`) and gave NaN outputs without an error.

The exemption was there because wake_seq's flops are X until their reset, so en and pre are unknown at every power-up. doc/model.md gave the seq bench as the reason, but the seq bench did not fail on the model's errors at all (doc/failures/bench-seq-nan-outputs.md).

Now only en and pre are exempt, each until it first has a known value. The outputs follow every input change from time 0, and the inputs are first judged 1 ps after time 0, when every port and the parameter file have settled, so any other pin unknown then raises the error. A non-finite vdd or temp counts as unknown. Falling below `vdd_min_v` gives its own warning beside the range warning. benches/model_check.sv holds a case for each (b never driven through a wake, range made unknown after two delta cycles of time 0, pre unknown again after its reset, plus and minus infinity on VDD and on temperature, VDD from 1.2 to 0.5 V in 50 mV steps), and `make model_check` passed its 40 cases at commit 6ff726c. The model of commit bbaa971 fails 16 of them.
