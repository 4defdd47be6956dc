# Model: unknown and impossible inputs accepted without a word

The model read every input as it came. In a scratch Icarus testbench of the model at commit dbc6091 with its typical parameter file (0.8 V range, code 128, awake at 1.2 V and 25 C), b[7] = X gave VTH 0 V, RANGE = X left VTH at 0 V after the code was known again, VDD of -1.2 V gave VBG 0.3965 V and VREF -0.33 V, and 500 C gave VBG 0.3773 V from the quadratic far outside its fit. None of them printed anything.

An unknown input (X or Z on en, pre, range or b, NaN on vdd or temp) now raises `$error` once for each change of the set of unknown inputs and drives VBG, VREF and VTH to NaN while it lasts. A supply or temperature outside the operating range gives one warning for each excursion, and VBG collapses to 0 V below `vdd_min_v`, which the model bench takes from a slow supply ramp of the bandgap. benches/model_check.sv holds one case for each and a clean wake after each, and `make model_check` (part of `make test`) passed all 28 cases at the commit that added it.
