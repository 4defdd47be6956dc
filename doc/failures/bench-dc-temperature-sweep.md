# tc bench: .dc sweep of temperature

The first tc bench swept temperature with `.dc temp` over the whole channel. The values it gave depended on the step: at 10 C the bandgap read 0.3978 V with 25 C steps and 0.4002 V with 5 C steps, while a separate operating point at 10 C gave 0.4008 V and a 40 us transient from that point stayed there. Tighter tolerances moved the answers but did not bring them together. The drift read 68.8 ppm/C where the per-temperature runs give 11.7 ppm/C.

The bench now runs one wake-up transient at each of 14 temperatures and averages the outputs over the last 0.5 us. It is slower (about 40 s a run), and every point comes from a settled circuit that started from sleep.
