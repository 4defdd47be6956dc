// Real-number model of one strobe-ref channel: wake-up from EN and the threshold against RANGE, code, supply and temperature.
`timescale 1ns / 1ps

module strobe_ref #(
    parameter string PARAMS = "model/typical.params"
) (
    input  logic       en,
    input  logic       pre,
    input  logic       range,
    input  logic [7:0] b,
    input  real        vdd,
    input  real        temp,
    output real        vbg,
    output real        vref,
    output real        vth
);

    localparam real STEP_NS = 1.0;  // fixed step of the settling equations

    // OPERATING RANGE
    localparam real VDD_LOW = 1.08, VDD_HIGH = 1.32;
    localparam real TEMP_LOW = -40.0, TEMP_HIGH = 85.0;

    // PARAMETER FILE
    // One "name value" pair a line, # starts a comment. Every name the model asks for must be
    // present, and any line that is not a pair is an error, so a stale file cannot pass quietly.
    string names[$];
    real   values[$];

    function automatic real param(input string name);
        foreach (names[k])
            if (names[k] == name) return values[k];
        $fatal(1, "strobe_ref: parameter %s missing from %s", name, PARAMS);
        return 0.0;
    endfunction

    task automatic read_params();
        integer handle, count, line_number;
        string  line, name, rest;
        real    value;
        handle = $fopen(PARAMS, "r");
        if (handle == 0) $fatal(1, "strobe_ref: cannot open parameter file %s", PARAMS);
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            name = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) $fatal(1, "strobe_ref: %s line %0d is not 'name value': %s", PARAMS, line_number, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(handle);
    endtask

    // CORE
    real start_ns, release_ns;               // EN edge to the core leaving zero, and to the detector's release
    real kick_drop;                          // VDD less the level the start-up leaves VBG at
    real core_rise, core_slew, core_tau_ns;  // V/ns, V/ns, ns
    real vbg_t0, vbg_vdd0;
    real vbg_c[3], vbg_d[3];                 // VBG and its supply sensitivity, polynomials in T - vbg_t0
    real vdd_min;                            // below it the core does not hold VBG

    // BUFFER, [0] for RANGE low (gain 1) and [1] for RANGE high (gain 2)
    real gain[2];
    real overload_drop[2];                   // VDD less VREF while the start-up holds VBG high
    real recovery_ns[2];                     // release to the start of the fall out of overload
    real buf_slew[2], buf_tau_ns[2];

    // DAC
    real weight[2][8];                       // VTH / VREF for each bit alone
    real dac_tau_ns;

    initial begin
        read_params();
        start_ns    = param("start_ns");
        release_ns  = param("release_ns");
        kick_drop   = param("kick_drop_v");
        core_rise   = param("core_rise_v_per_us") * 1e-3;
        core_slew   = param("core_slew_v_per_us") * 1e-3;
        core_tau_ns = param("core_tau_ns");
        vbg_t0      = param("vbg_t0_c");
        vbg_vdd0    = param("vbg_vdd0_v");
        vdd_min     = param("vdd_min_v");
        for (int k = 0; k < 3; k++) begin
            vbg_c[k] = param($sformatf("vbg_c%0d", k));
            vbg_d[k] = param($sformatf("vbg_d%0d", k));
        end
        for (int r = 0; r < 2; r++) begin
            gain[r]          = param($sformatf("buf_gain_r%0d", r));
            overload_drop[r] = param($sformatf("buf_overload_drop_r%0d_v", r));
            recovery_ns[r]   = param($sformatf("buf_recovery_r%0d_ns", r));
            buf_slew[r]      = param($sformatf("buf_slew_r%0d_v_per_us", r)) * 1e-3;
            buf_tau_ns[r]    = param($sformatf("buf_tau_r%0d_ns", r));
            for (int k = 0; k < 8; k++)
                weight[r][k] = param($sformatf("dac_w%0d_r%0d", k, r));
        end
        dac_tau_ns = param("dac_tau_ns");
    end

    // EQUATIONS
    // Settled bandgap voltage: VBG = sum over k of (c_k + d_k (VDD - vbg_vdd0)) (T - vbg_t0)^k
    function automatic real vbg_settled(input real supply, input real celsius);
        real dt, power, sum;
        dt = celsius - vbg_t0;
        power = 1.0;
        sum = 0.0;
        for (int k = 0; k < 3; k++) begin
            sum += (vbg_c[k] + vbg_d[k] * (supply - vbg_vdd0)) * power;
            power *= dt;
        end
        return sum;
    endfunction

    // One step towards target: dv/dt = (target - v) / tau, limited to +-slew.
    function automatic real approach(input real v, input real target, input real slew, input real tau);
        real linear;
        linear = target + (v - target) * $exp(-STEP_NS / tau);
        if (linear - v > slew * STEP_NS) return v + slew * STEP_NS;
        if (v - linear > slew * STEP_NS) return v - slew * STEP_NS;
        return linear;
    endfunction

    // One step of a pure slew towards target.
    function automatic real slew_to(input real v, input real target, input real slew);
        if (target - v > slew * STEP_NS) return v + slew * STEP_NS;
        if (v - target > slew * STEP_NS) return v - slew * STEP_NS;
        return target;
    endfunction

    function automatic real code_fraction(input logic select, input logic [7:0] code);
        real sum;
        sum = 0.0;
        for (int k = 0; k < 8; k++)
            if (code[k]) sum += weight[select][k];
        return sum;
    endfunction

    // INPUT CHECKS
    // An unknown input (X or Z on a pin, or a non-finite vdd or temp) gives one error for each
    // change of the set of unknown inputs, and NaN on every output while it lasts. The state is
    // cleared, so the channel wakes again from EN and PRE. en and pre come from a sequencer's flops,
    // which are X until its reset, so each is exempt from the error until it first has a known
    // value. A supply or temperature outside the operating range gives one warning for each
    // excursion, and a supply below vdd_min, where VBG collapses, one more. The counts are read by
    // the testbenches.
    logic  unknown = 1'b0;
    logic  collapsed = 1'b0;                 // VDD below vdd_min
    logic  supply_out = 1'b0, temp_out = 1'b0;
    bit    en_known = 0, pre_known = 0;      // each has had a known value
    bit    judging = 0;                      // time step 0 is over
    string reported = "";                    // the unknown inputs last reported
    int    error_count = 0;
    int    warning_count = 0;
    real   nan = $bitstoreal(64'h7ff8_0000_0000_0000);

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    // Every unknown input, or with judged set only those that give an error.
    function automatic string unknown_list(input bit judged);
        string names;
        names = "";
        if ($isunknown(en) && (!judged || en_known)) names = {names, " en"};
        if ($isunknown(pre) && (!judged || pre_known)) names = {names, " pre"};
        if ($isunknown(range)) names = {names, " range"};
        if ($isunknown(b)) names = {names, " b"};
        if (!finite(vdd)) names = {names, " vdd"};
        if (!finite(temp)) names = {names, " temp"};
        return names;
    endfunction

    task automatic check_inputs();
        string names;
        logic  out;
        if (!$isunknown(en)) en_known = 1;
        if (!$isunknown(pre)) pre_known = 1;
        unknown = unknown_list(0) != "";
        if (!judging) return;

        names = unknown_list(1);
        if (names != "" && names != reported) begin
            error_count++;
            $error("strobe_ref: unknown input:%s at %.3f ns, outputs are NaN", names, $realtime);
        end
        reported = names;

        out = finite(vdd) && (vdd < VDD_LOW || vdd > VDD_HIGH);
        if (out && !supply_out) begin
            warning_count++;
            $warning("strobe_ref: VDD %.3f V outside %.2f to %.2f V", vdd, VDD_LOW, VDD_HIGH);
        end
        supply_out = out;

        out = finite(vdd) && vdd < vdd_min;
        if (out && !collapsed) begin
            warning_count++;
            $warning("strobe_ref: VDD %.3f V below vdd_min_v %.3f V, VBG collapses to 0 V", vdd, vdd_min);
        end
        collapsed = out;

        out = finite(temp) && (temp < TEMP_LOW || temp > TEMP_HIGH);
        if (out && !temp_out) begin
            warning_count++;
            $warning("strobe_ref: temperature %.1f C outside %.0f to %.0f C", temp, TEMP_LOW, TEMP_HIGH);
        end
        temp_out = out;
    endtask

    // Ports and parameters settle in no fixed order during time step 0, so the outputs follow every
    // change from time 0 and the first judgement is made 1 ps later.
    always @(en or pre or range or b or vdd or temp) check_inputs();

    initial begin
        #0.001;
        judging = 1;
        check_inputs();
    end

    // WAKE-UP
    // The start-up sink is armed by PRE, so the wake is timed from the first instant at which EN and
    // PRE are both high. Until PRE comes the model stays asleep and warns once, because the
    // circuit's slower start by its detector alone is not in the model.
    real    armed_at;
    logic   armed;
    logic   warned;
    real    core, buffer, ladder;

    task automatic sleep();
        armed = 0;
        warned = 0;
        core = 0.0;
        buffer = 0.0;
        ladder = 0.0;
    endtask

    initial sleep();

    always @(negedge en) sleep();

    always @(posedge en or posedge pre)
        if (en && pre && !armed) begin
            armed = 1;
            armed_at = $realtime;
        end

    always #(STEP_NS) begin
        if (unknown) begin
            sleep();
        end else if (en !== 1'b1) begin
            core = 0.0;
            buffer = 0.0;
            ladder = 0.0;
        end else begin
            if (!armed && pre) begin
                armed = 1;
                armed_at = $realtime;
            end
            if (!armed) begin
                if (!warned) $warning("strobe_ref: EN high without PRE, the model waits for PRE to arm the start-up");
                warned = 1;
            end else
                advance();
        end
    end

    task automatic advance();
        real since, target, top;
        logic select;
        select = range;

        since = $realtime - armed_at;

        // core: zero until the sink acts, then to the level the start-up leaves it at, then the loop
        if (since < start_ns)
            core = 0.0;
        else if (since < release_ns)
            core = slew_to(core, vdd - kick_drop, core_rise);
        else
            core = approach(core, vbg_settled(vdd, temp), core_slew, core_tau_ns);

        // buffer: overloaded while the sink holds VBG high, then recovers, slews and settles
        top = vdd - overload_drop[select];
        target = gain[select] * core;
        if (target > top) target = top;
        if (since < release_ns + recovery_ns[select])
            buffer = target;
        else
            buffer = approach(buffer, target, buf_slew[select], buf_tau_ns[select]);

        // ladder: weighted sum of the bits, behind its own RC
        target = buffer * code_fraction(select, b);
        ladder = target + (ladder - target) * $exp(-STEP_NS / dac_tau_ns);

        // below the minimum supply VBG collapses, and regrows by the core's slew once VDD is back
        if (collapsed) begin
            core = 0.0;
            buffer = 0.0;
            ladder = 0.0;
        end
    endtask

    assign vbg = unknown ? nan : en && !collapsed ? core : 0.0;
    assign vref = unknown ? nan : en && !collapsed ? buffer : 0.0;
    assign vth = unknown ? nan : en && !collapsed ? ladder : 0.0;

endmodule
