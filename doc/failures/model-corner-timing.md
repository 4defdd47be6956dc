# Model: timing from the typical file at every condition

The model's start-up delay, slews and time constants come from the parameter file, and only model/typical.params was kept. At slow conditions the model therefore ran with the typical block's timing. On the redrawn core's schematic (`make model_params MODEL_JOBS=1 MODEL_FLAGS=--schematic` on 1950e76 with the model of the commit that adds this note, and scratch runs of benches/model_wake.sv with each file), the model with model/typical.params woke in 0.4221 us at 1.08 V and -40 C (0.8 V range, code 128), faster than its own 0.4310 us at 1.2 V and 25 C, where the transistor channel took 0.5152 us at the slow corner.

`make model_params` now keeps model/typical.params, model/slow.params and model/fast.params, and the documents say that the file a simulation names sets the timing, with no interpolation. With model/slow.params the model wakes in 0.5355 us at the slow corner, +3.9% against the transistors in the same run.
