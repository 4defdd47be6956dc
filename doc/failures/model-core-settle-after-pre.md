# Model bench: the core had not settled when PRE fell

With CC at 2 pF the core loop is slower, and at slow VBG undershoots to 0.35 V after the start-up's kick and is still recovering at 0.7 us, when PRE falls. The model bench read the core's settling only before PRE's fall, so that the small step there would not enter the fit, and at slow it stopped with "settle_time: never settled within 0.4%" (`make model_params` on commit 9bf292d).

The bench now reads the settling over the whole run where it has not settled before PRE falls, PRE's step included, which is under 0.01 V at slow. The model then agrees with the transistors within -3.9, +1.9 and -9.3% at typical, slow and fast.
