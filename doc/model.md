# Real-number model

model/strobe_ref.sv models one channel in SystemVerilog with real ports: the wake-up from EN and the threshold against RANGE, code, supply and temperature. It is written for Icarus Verilog (`iverilog -g2012`) with a 1 ns `timescale` unit, and its settling equations advance on a fixed 1 ns step. Every number comes from a parameter file, so the model holds no tuned constants.

| Port | Direction | Type | Function |
|---|---|---|---|
| en | input | logic | enable, high to wake |
| pre | input | logic | precharge pulse that arms the start-up |
| range | input | logic | high selects gain 2 (0.8 V range) |
| b[7:0] | input | logic | DAC code, b[7] the MSB |
| vdd | input | real | supply (V) |
| temp | input | real | temperature (C) |
| vbg | output | real | bandgap voltage (V) |
| vref | output | real | buffer output (V) |
| vth | output | real | threshold, the DAC output (V) |

The parameter `PARAMS` names the file (default model/typical.params). A missing file, a missing name or a line that is not a name and a number stops the simulation with `$fatal`. Icarus 13 does not accept another parameter as the value of a string parameter port, so a testbench passes a literal or a macro, as benches/model_wake.sv does.

## Equations

With EN low all three outputs are 0 V and the state is cleared, so every wake starts alike. The wake is timed from the first instant at which EN and PRE are both high (t = 0 below).

- Start-up: VBG stays at 0 V until `start_ns`, then rises at `core_rise_v_per_us` towards VDD - `kick_drop_v`, the level to which the start-up's sink drives it.
- Core loop: from `release_ns`, when the detector ends the sink, VBG settles to its final value with dv/dt = (VBG_final - v) / `core_tau_ns`, limited to `core_slew_v_per_us`.
- Final value: VBG_final = sum over k of (`vbg_c<k>` + `vbg_d<k>` (VDD - `vbg_vdd0_v`)) (T - `vbg_t0_c`)^k, for k = 0, 1, 2.
- Buffer: VREF follows min(G VBG, VDD - `buf_overload_drop_r<r>_v`) directly until `release_ns` + `buf_recovery_r<r>_ns`, because the buffer is overloaded while the sink holds VBG high. It then settles towards G VBG at `buf_slew_r<r>_v_per_us` and `buf_tau_r<r>_ns`. G is `buf_gain_r<r>`, and r is 0 for RANGE low and 1 for RANGE high.
- DAC: VTH settles to VREF times the sum of `dac_w<k>_r<r>` over the bits that are set, with the ladder's time constant `dac_tau_ns`.

Without PRE the model stays asleep and warns. The circuit still starts then, by its detector alone, but that slower start is not in the model.

## Parameters

The model bench (benches/model.tcl) takes every parameter from short block runs at its corner and writes them to model.params in its run folder. `make model_params` keeps the typical file as model/typical.params.

| Parameters | Block run | Rule |
|---|---|---|
| start_ns, core_rise_v_per_us, kick_drop_v, release_ns, core_slew_v_per_us | bandgap from its sleep operating point, EN and a 0.5 us PRE, with a 100 fF stand-in for the buffer input and a copy of the buffer's bias mirror on IBN | the rise and the fall after the peak are each read between their 80% and 20% points, and start and release are where those straight lines leave 0 V and the peak |
| core_tau_ns | the same run, before PRE falls | the time constant with which the slew-then-exponential equation reaches the 0.4% band when VBG does |
| vbg_c0..2, vbg_d0..2 | the same bandgap at -40, 25 and 85 C, each at 1.08 and 1.32 V | quadratics through the mean of the two supplies and through their slope |
| buf_gain_r, buf_overload_drop_r, buf_recovery_r, buf_slew_r, buf_tau_r | refbuf biased by the awake bandgap, its input stepped from the start-up peak to VBG through a copy of R4, ladder at code 128 and the comparator as load | gain from the settled output, the rest as for the core from the output's fall |
| dac_w0..7_r0, dac_w0..7_r1 | dac_r2r operating points, VREF of 0.4 and 0.8 V behind 50 Ohm, comparator load | VTH / VREF with one bit set, less the same ratio at code 0 |
| dac_tau_ns | dac_r2r at code 128, VREF stepped to 0.8 V | settling time into the 0.4% band divided by ln(250) |
