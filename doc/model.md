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

The model's timing comes from the parameter file alone. The files are made at the typical, slow and fast corners (model/typical.params, model/slow.params and model/fast.params), and the file that a simulation names sets the start-up delay, slew and time constants whatever its VDD and temperature. The model does not interpolate between the files, so a simulation of the slow corner must name model/slow.params. Within one file, only the settled VBG follows VDD and temperature.

## Equations

With EN low all three outputs are 0 V and the state is cleared, so every wake starts alike. The wake is timed from the first instant at which EN and PRE are both high (t = 0 below).

- Start-up: VBG stays at 0 V until `start_ns`, then rises at `core_rise_v_per_us` towards VDD - `kick_drop_v`, the level at which the start-up leaves it. With the present start-up that level is below the final value: it is the dip where the detector releases the kick.
- Core loop: from `release_ns`, the start of VBG's final approach, VBG settles to its final value with dv/dt = (VBG_final - v) / `core_tau_ns`, limited to `core_slew_v_per_us`.
- Final value: VBG_final = sum over k of (`vbg_c<k>` + `vbg_d<k>` (VDD - `vbg_vdd0_v`)) (T - `vbg_t0_c`)^k, for k = 0, 1, 2.
- Buffer: VREF follows min(G VBG, VDD - `buf_overload_drop_r<r>_v`) directly until `release_ns` + `buf_recovery_r<r>_ns`, because the buffer is overloaded while a kick holds VBG above its final value (with the present start-up it is not, and the recovery is the buffer's own delay). It then settles towards G VBG at `buf_slew_r<r>_v_per_us` and `buf_tau_r<r>_ns`. G is `buf_gain_r<r>`, and r is 0 for RANGE low and 1 for RANGE high.
- DAC: VTH settles to VREF times the sum of `dac_w<k>_r<r>` over the bits that are set, with the ladder's time constant `dac_tau_ns`.
- Minimum supply: below `vdd_min_v` VBG collapses to 0 V, and VREF and VTH with it. When VDD comes back the wake carries on from the collapsed state, so VBG regrows at the core's slew and time constant. The circuit's VBG rises gradually over the few hundred millivolts of supply below `vdd_min_v`, which the model leaves out.

Without PRE the model stays asleep and warns. The circuit still starts then, by its detector alone, but that slower start is not in the model.

## Unknown and out-of-range inputs

An unknown input (X or Z on en, pre, range or any bit of b, or NaN or an infinite value on vdd or temp) raises `$error` and drives VBG, VREF and VTH to NaN for as long as it lasts. The error is given once for each change of the set of unknown inputs, not at every step. The state is cleared, as in sleep, so after the inputs are known again the channel needs a new EN and PRE to wake.

en and pre are exempt from the error until each first has a known value. They come from wake_seq's flops, which are X until its reset, so an unknown en or pre at power-up is the normal state of a system simulation and not a fault. The outputs are NaN until then all the same. Every other pin must be known from the start: one that is unknown when the inputs are first judged, 1 ps into the simulation, or that becomes unknown later, raises the error. The first judgement waits 1 ps because ports and the parameter file settle in no fixed order during time step 0.

Icarus's `$error` leaves vvp's exit status at 0, so a testbench sees the model's errors only by reading its count or its output. The seq bench does both: seq_tb fails on a non-zero `error_count` and on every NaN sample of VBG or VTH, and benches/seq.tcl fails on any line that starts with ERROR. Without the exemption for en and pre the seq bench would therefore fail at every power-up, before wake_seq's reset.

A supply outside 1.08 to 1.32 V or a temperature outside -40 to 85 C gives one `$warning` for each excursion. Outside that range the equations are extrapolated and have not been compared with the transistors. A supply below `vdd_min_v` gives a warning of its own, because VBG collapses there, so a supply that falls from 1.2 to 0.5 V while awake gives two.

| Input | Result |
|---|---|
| range or b unknown, at any time | error, outputs NaN, state cleared |
| en or pre unknown after its first known value | error, outputs NaN, state cleared |
| en or pre unknown before its first known value | outputs NaN, no error |
| vdd or temp NaN, +Inf or -Inf | error, outputs NaN, state cleared |
| vdd below 1.08 V or above 1.32 V | warning, equations extrapolated |
| vdd below `vdd_min_v` | a further warning, outputs 0 V |
| temp below -40 C or above 85 C | warning, equations extrapolated |

The model counts its errors and warnings in `error_count` and `warning_count`. The testbench benches/model_check.sv reads them and runs one case for each row above: b[7], RANGE, EN and PRE unknown, NaN, +Inf and -Inf on VDD and on temperature, VDD of -1.2 V, just below the minimum, falling from 1.2 to 0.5 V in 50 mV steps while awake, and 1.4 V, 500 C and -60 C. It also holds the power-up cases (en and pre unknown until a reset, then each unknown again, b never driven through a whole wake, and range made unknown late in time step 0), and a clean wake after each case. `make model_check` runs it and fails on any failure, on a missing tool or file, or when the testbench does not reach its end. `make test` runs it before signoff.

## Parameters

The model bench (benches/model.tcl) takes every parameter from short block runs at its corner and writes them to model.params in its run folder. `make model_params` runs the bench at typical, slow and fast and keeps the three files as model/typical.params, model/slow.params and model/fast.params. Each file's first line says so, with any flags given in `MODEL_FLAGS` (for example `--schematic`). The files must be made again whenever the bandgap, refbuf or dac_r2r changes.

Each block run is a plain ngspice deck beside the benches, with its title line. scripts/model_bench.tcl puts signoff's header and netlist and the run's own `.param` lines (edge, pre, select, kick, tstep) behind the title, runs the deck in the bench's folder and reads what it prints or writes.

| Deck | Run |
|---|---|
| benches/model_core.sp | bandgap wake-up from sleep, then VBG at three temperatures and two supplies |
| benches/model_supply.sp | bandgap VBG against a 100 us supply ramp, EN high, no PRE |
| benches/model_buffer.sp | refbuf out of overload into the ladder at mid code, once for each range |
| benches/model_dac_weights.sp | dac_r2r operating points with one bit set |
| benches/model_ladder.sp | dac_r2r settling from a VREF step |
| benches/model_channel.sp | strobe_ref wake-up from sleep at mid code, once for each range |

| Parameters | Block run | Rule |
|---|---|---|
| start_ns, core_rise_v_per_us, kick_drop_v, release_ns, core_slew_v_per_us | bandgap from its sleep operating point, EN and a 0.5 us PRE, with a 100 fF stand-in for the buffer input and a copy of the buffer's bias mirror on IBN | the rise and the final approach are each read between their 80% and 20% points, and start and release are where those straight lines leave 0 V and the level. The level is the peak where VBG goes above 1.2 times its final value, and otherwise the lowest point before VBG's last rise through 80% of its final value |
| core_tau_ns | the same run, before PRE falls | the time constant with which the slew-then-exponential equation reaches the 0.4% band when VBG does |
| vbg_c0..2, vbg_d0..2 | the same bandgap at -40, 25 and 85 C, each at 1.08 and 1.32 V | quadratics through the mean of the two supplies and through their slope |
| vdd_min_v | bandgap with EN high and no PRE, supply ramped from 0 V to the corner's supply in 100 us | supply at which VBG first comes within 5% of its value at the end of the run |
| buf_gain_r, buf_overload_drop_r, buf_recovery_r, buf_slew_r, buf_tau_r | refbuf biased by the awake bandgap, its input stepped from the start-up peak to VBG through a copy of R4, ladder at code 128 and the comparator as load | gain from the settled output, the rest as for the core from the output's fall |
| dac_w0..7_r0, dac_w0..7_r1 | dac_r2r operating points, VREF of 0.4 and 0.8 V behind 50 Ohm, comparator load | VTH / VREF with one bit set, less the same ratio at code 0 |
| dac_tau_ns | dac_r2r at code 128, VREF stepped to 0.8 V | settling time into the 0.4% band divided by ln(250) |
