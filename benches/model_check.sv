// Self-checking testbench of the real-number model's unknown and out-of-range inputs.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

module model_check;

    logic       en = 1'b0, pre = 1'b0, range = 1'b1;
    logic [7:0] b = 8'd128;
    real        vdd = 1.2, temp = 25.0;
    real        vbg, vref, vth;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut (
        .en, .pre, .range, .b, .vdd, .temp, .vbg, .vref, .vth
    );

    // POWER-UP
    // en and pre unknown from time 0 until a reset at 5 ns, as from a sequencer's flops
    logic en_reset, pre_reset;
    real  vbg_reset, vref_reset, vth_reset;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut_reset (
        .en(en_reset), .pre(pre_reset), .range(1'b1), .b(8'd128), .vdd(1.2), .temp(25.0),
        .vbg(vbg_reset), .vref(vref_reset), .vth(vth_reset)
    );

    // b never driven, with en and pre known from time 0
    logic [7:0] b_floating;
    real        vbg_floating, vref_floating, vth_floating;
    logic       en_floating = 1'b0, pre_floating = 1'b0;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut_floating (
        .en(en_floating), .pre(pre_floating), .range(1'b1), .b(b_floating), .vdd(1.2), .temp(25.0),
        .vbg(vbg_floating), .vref(vref_floating), .vth(vth_floating)
    );

    // range made unknown late in time step 0, after two delta cycles
    logic range_late = 1'b1;
    real  vbg_late, vref_late, vth_late;

    strobe_ref #(.PARAMS(`MODEL_PARAMS)) dut_late (
        .en(1'b0), .pre(1'b0), .range(range_late), .b(8'd128), .vdd(1.2), .temp(25.0),
        .vbg(vbg_late), .vref(vref_late), .vth(vth_late)
    );

    initial begin
        #0;
        #0;
        range_late = 1'bz;
    end

    // FAILURES
    int    failures = 0;
    int    cases = 0;
    string case_name = "start";
    int    errors_before, warnings_before;
    real   vth_clean;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %.1f ns, %s: %s", $realtime, case_name, message);
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    task automatic begin_case(input string name);
        cases++;
        case_name = name;
        errors_before = dut.error_count;
        warnings_before = dut.warning_count;
    endtask

    task automatic expect_counts(input int errors, input int warnings);
        if (dut.error_count - errors_before != errors)
            fail($sformatf("%0d errors where %0d were expected", dut.error_count - errors_before, errors));
        if (dut.warning_count - warnings_before != warnings)
            fail($sformatf("%0d warnings where %0d were expected", dut.warning_count - warnings_before, warnings));
    endtask

    task automatic expect_nan();
        if (!is_nan(vbg) || !is_nan(vref) || !is_nan(vth))
            fail($sformatf("outputs %g, %g, %g V where NaN was expected", vbg, vref, vth));
    endtask

    task automatic expect_zero();
        if (vbg != 0.0 || vref != 0.0 || vth != 0.0)
            fail($sformatf("outputs %g, %g, %g V where 0 V was expected", vbg, vref, vth));
    endtask

    task automatic expect_awake();
        if (is_nan(vbg) || vbg < 0.3 || vbg > 0.5)
            fail($sformatf("VBG %g V, not the awake state", vbg));
        if (is_nan(vth) || vth <= 0.0)
            fail($sformatf("VTH %g V, not the awake state", vth));
    endtask

    // A sleep of 100 ns, then EN with a 500 ns PRE, and 2.4 us to settle.
    task automatic wake();
        en = 1'b0;
        pre = 1'b0;
        #100;
        en = 1'b1;
        pre = 1'b1;
        #500;
        pre = 1'b0;
        #2400;
    endtask

    // Clean inputs, a new wake, and VTH back at the clean case's value.
    task automatic recover(input string after);
        begin_case({"clean after ", after});
        en = 1'b0;
        pre = 1'b0;
        range = 1'b1;
        b = 8'd128;
        vdd = 1.2;
        temp = 25.0;
        wake();
        expect_counts(0, 0);
        expect_awake();
        if (is_nan(vth) || vth != vth_clean)
            fail($sformatf("VTH %.7f V against %.7f V in the clean case", vth, vth_clean));
    endtask

    // An unknown input while awake: one error, NaN while it lasts, and one error only however
    // long it lasts.
    task automatic unknown_case();
        #1;
        expect_nan();
        #200;
        expect_nan();
        expect_counts(1, 0);
    endtask

    // SEQUENCE
    initial begin
        #1;

        begin_case("en and pre unknown from time 0 until reset");
        if (!is_nan(vbg_reset) || !is_nan(vth_reset))
            fail($sformatf("outputs %g, %g V before reset where NaN was expected", vbg_reset, vth_reset));
        #4;
        en_reset = 1'b0;
        pre_reset = 1'b0;
        #1;
        if (vbg_reset != 0.0 || vth_reset != 0.0)
            fail($sformatf("outputs %g, %g V after reset where 0 V was expected", vbg_reset, vth_reset));
        if (dut_reset.error_count != 0 || dut_reset.warning_count != 0)
            fail($sformatf("%0d errors and %0d warnings at power-up where none were expected",
                           dut_reset.error_count, dut_reset.warning_count));
        en_reset = 1'bx;
        #1;
        if (!is_nan(vth_reset) || dut_reset.error_count != 1)
            fail($sformatf("en unknown again after reset: VTH %g V and %0d errors", vth_reset, dut_reset.error_count));
        en_reset = 1'b0;
        #1;
        pre_reset = 1'bz;
        #1;
        if (!is_nan(vth_reset) || dut_reset.error_count != 2)
            fail($sformatf("pre unknown again after reset: VTH %g V and %0d errors", vth_reset, dut_reset.error_count));
        pre_reset = 1'b0;

        begin_case("b never driven, through a whole wake");
        if (!is_nan(vth_floating) || dut_floating.error_count != 1)
            fail($sformatf("at power-up: VTH %g V and %0d errors where NaN and 1 were expected",
                           vth_floating, dut_floating.error_count));
        en_floating = 1'b1;
        pre_floating = 1'b1;
        #500;
        pre_floating = 1'b0;
        #2400;
        if (!is_nan(vbg_floating) || !is_nan(vth_floating) || dut_floating.error_count != 1)
            fail($sformatf("after a wake: VBG %g V, VTH %g V and %0d errors where NaN and 1 were expected",
                           vbg_floating, vth_floating, dut_floating.error_count));

        begin_case("range made unknown later in time step 0");
        if (!is_nan(vth_late) || dut_late.error_count != 1)
            fail($sformatf("VTH %g V and %0d errors where NaN and 1 were expected", vth_late, dut_late.error_count));

        begin_case("clean wake, 0.8 V range, code 128");
        wake();
        expect_counts(0, 0);
        expect_awake();
        vth_clean = vth;
        if (is_nan(vth) || vth < 0.39 || vth > 0.41)
            fail($sformatf("VTH %g V, far from 0.4 V", vth));

        begin_case("b[7] = X");
        b[7] = 1'bx;
        unknown_case();
        b[6] = 1'bx;
        #10;
        expect_counts(1, 0);
        b = 8'd128;
        #1;
        if (is_nan(vth)) fail("VTH still NaN after the code is known again");
        recover("b[7] = X");

        begin_case("RANGE = X");
        range = 1'bx;
        unknown_case();
        recover("RANGE = X");

        begin_case("EN = X");
        en = 1'bx;
        unknown_case();
        recover("EN = X");

        begin_case("PRE = X");
        pre = 1'bx;
        unknown_case();
        recover("PRE = X");

        begin_case("EN = X and RANGE = X, one after the other");
        en = 1'bx;
        #10;
        range = 1'bx;
        #10;
        expect_nan();
        expect_counts(2, 0);
        recover("EN = X and RANGE = X");

        begin_case("VDD = NaN");
        vdd = $bitstoreal(64'h7ff8_0000_0000_0000);
        unknown_case();
        recover("VDD = NaN");

        begin_case("temperature = NaN");
        temp = $bitstoreal(64'h7ff8_0000_0000_0000);
        unknown_case();
        recover("temperature = NaN");

        begin_case("VDD = +Inf");
        vdd = $bitstoreal(64'h7ff0_0000_0000_0000);
        unknown_case();
        recover("VDD = +Inf");

        begin_case("VDD = -Inf");
        vdd = $bitstoreal(64'hfff0_0000_0000_0000);
        unknown_case();
        recover("VDD = -Inf");

        begin_case("temperature = +Inf");
        temp = $bitstoreal(64'h7ff0_0000_0000_0000);
        unknown_case();
        recover("temperature = +Inf");

        begin_case("temperature = -Inf");
        temp = $bitstoreal(64'hfff0_0000_0000_0000);
        unknown_case();
        recover("temperature = -Inf");

        // Leaving the range and falling below vdd_min each give their own warning.
        begin_case("VDD = -1.2 V");
        vdd = -1.2;
        #1;
        expect_zero();
        #200;
        expect_zero();
        expect_counts(0, 2);
        recover("VDD = -1.2 V");

        begin_case("VDD below the minimum");
        vdd = dut.vdd_min - 0.02;
        #1;
        expect_zero();
        vdd = dut.vdd_min - 0.01;
        #200;
        expect_zero();
        expect_counts(0, 2);
        vdd = 1.2;
        #2000;
        expect_awake();
        if (is_nan(vth) || vth - vth_clean > 0.004 * vth_clean || vth_clean - vth > 0.004 * vth_clean)
            fail($sformatf("VTH %.5f V 2 us after VDD came back, against %.5f V", vth, vth_clean));
        recover("VDD below the minimum");

        begin_case("VDD from 1.2 to 0.5 V in 50 mV steps while awake");
        for (int step = 1; step <= 14; step++) begin
            vdd = 1.2 - 0.05 * step;
            #50;
            if (vdd >= dut.vdd_min && (is_nan(vbg) || vbg < 0.3))
                fail($sformatf("VBG %g V at VDD %.2f V, above vdd_min_v", vbg, vdd));
            if (vdd < 1.08 && vdd >= dut.vdd_min)
                expect_counts(0, 1);
        end
        expect_zero();
        expect_counts(0, 2);
        recover("VDD from 1.2 to 0.5 V");

        begin_case("VDD = 1.4 V, above 1.32 V");
        vdd = 1.4;
        #200;
        vdd = 1.45;
        #200;
        expect_awake();
        expect_counts(0, 1);
        recover("VDD = 1.4 V");

        begin_case("500 C");
        temp = 500.0;
        #200;
        temp = 400.0;
        #200;
        if (is_nan(vbg)) fail("VBG NaN at 500 C");
        expect_counts(0, 1);
        recover("500 C");

        begin_case("-60 C");
        temp = -60.0;
        #200;
        expect_awake();
        expect_counts(0, 1);
        recover("-60 C");

        begin_case("-60 C twice, two excursions");
        temp = -60.0;
        #10;
        temp = 25.0;
        #10;
        temp = -60.0;
        #10;
        expect_counts(0, 2);
        recover("-60 C twice");

        $display("model_check: %0d cases, %0d failures", cases, failures);
        if (failures != 0) $fatal(1, "model_check failed");
        $display("model_check passed");
        $finish;
    end

endmodule
