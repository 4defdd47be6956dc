// Static threshold of the real-number model at every code in one range, written one code a line.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

module model_static;

    logic       en, pre, range;
    logic [7:0] b;
    real        vdd, temp, vbg, vref, vth;
    integer     select, handle;
    string      out;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut (
        .en(en), .pre(pre), .range(range), .b(b), .vdd(vdd), .temp(temp),
        .vbg(vbg), .vref(vref), .vth(vth)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_static: +vdd= missing");
        if (!$value$plusargs("temp=%f", temp)) $fatal(1, "model_static: +temp= missing");
        if (!$value$plusargs("range=%d", select)) $fatal(1, "model_static: +range= missing");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_static: +out= missing");
        range = select[0];
        b = 8'd0;
        en = 0;
        pre = 0;
        handle = $fopen(out, "w");
        if (handle == 0) $fatal(1, "model_static: cannot write %s", out);
        $fdisplay(handle, "# code vref vth");

        // WAKE
        #100 en = 1;
        pre = 1;
        #500 pre = 0;
        #4400;

        // CODES
        // 200 ns a code is twenty ladder time constants
        for (int code = 0; code < 256; code++) begin
            b = code[7:0];
            #200;
            $fdisplay(handle, "%0d %.9f %.9f", code, vref, vth);
        end
        $fclose(handle);
        $finish;
    end

endmodule
