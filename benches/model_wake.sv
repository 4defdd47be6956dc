// Wake-up of the real-number model at one code, range, supply and temperature, with VTH written every nanosecond.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

// Icarus 13 refuses a parameter as the value of a string parameter port, so the file is a macro.
module model_wake;

    logic       en, pre, range;
    logic [7:0] b;
    real        vdd, temp, vbg, vref, vth;
    real        edge_ns, pre_ns, stop_ns;
    integer     code, select, handle;
    string      out;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut (
        .en(en), .pre(pre), .range(range), .b(b), .vdd(vdd), .temp(temp),
        .vbg(vbg), .vref(vref), .vth(vth)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_wake: +vdd= missing");
        if (!$value$plusargs("temp=%f", temp)) $fatal(1, "model_wake: +temp= missing");
        if (!$value$plusargs("range=%d", select)) $fatal(1, "model_wake: +range= missing");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_wake: +code= missing");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_wake: +out= missing");
        if (!$value$plusargs("edge_ns=%f", edge_ns)) edge_ns = 200.0;
        if (!$value$plusargs("pre_ns=%f", pre_ns)) pre_ns = 500.0;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 3000.0;
        range = select[0];
        b = code[7:0];
        en = 0;
        pre = 0;
        handle = $fopen(out, "w");
        if (handle == 0) $fatal(1, "model_wake: cannot write %s", out);
        $fdisplay(handle, "# time_s en vbg vref vth");
        #(edge_ns);
        en = 1;
        pre = 1;
        #(pre_ns);
        pre = 0;
        #(stop_ns - edge_ns - pre_ns);
        $fclose(handle);
        $finish;
    end

    // SAMPLES
    // taken half a step after each model update, so every line holds one settled step
    always begin
        #0.5;
        if (handle != 0) $fdisplay(handle, "%.4e %0d %.7f %.7f %.7f", $realtime * 1e-9, en, vbg, vref, vth);
        #0.5;
    end

endmodule
