`timescale 1ns / 1ps

module seq_tb;

    localparam real     PERIOD       = 20.0;
    localparam int      PRE_CYCLES   = 25;
    localparam int      READY_CYCLES = 125;
    localparam real     TOLERANCE    = 0.004;   // VTH against its final value at ready
    localparam real     SANITY       = 0.05;    // final VTH against the ideal code, share of full scale
    localparam real     WATCHDOG     = 2_000_000.0;

    // CLOCK AND DUT
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic wake  = 1'b0;
    logic en, pre, ready;

    always #(PERIOD / 2) clk = ~clk;

    wake_seq dut (.clk, .rst_n, .wake, .en, .pre, .ready);

    // CHANNEL MODEL
    logic       range_select = 1'b0;
    logic [7:0] code         = 8'd128;
    real        vdd          = 1.2;
    real        temp         = 25.0;
    real        vbg, vref, vth;

    strobe_ref #(.PARAMS("model/typical.params")) channel (
        .en, .pre, .range(range_select), .b(code), .vdd, .temp, .vbg, .vref, .vth
    );

    // FAILURE COUNT
    int    failures = 0;
    string case_name = "power-up";

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %.1f ns, %s: %s", $realtime, case_name, message);
    endfunction

    // NAN OUTPUTS
    // NaN compares false with every tolerance, so each NaN sample of VBG or VTH is a failure of
    // its own. Only the first few are printed.
    int nan_samples = 0;

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    always @(negedge clk)
        if (is_nan(vbg) || is_nan(vth)) begin
            nan_samples++;
            if (nan_samples <= 5)
                fail($sformatf("VBG %g V, VTH %g V", vbg, vth));
            else
                failures++;
        end

    // OUTPUT EDGES
    real en_rise = 0.0, en_fall = 0.0, ready_rise = 0.0;

    always @(posedge en) en_rise = $realtime;
    always @(negedge en) en_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    // WINDOW MONITOR
    // Outputs are sampled on the falling clock edge, half a period after the flops switch.
    // Every window of en must show pre in exactly its first 25 cycles and ready from cycle 126.
    logic       window_range;
    logic [7:0] window_code;
    real        window_en_rise, window_ready_rise, window_vth_final;
    int         window_cycles, window_pre_cycles, window_ready_cycle;
    bit         pre_flagged, ready_flagged;
    real        vth_ready[$];
    real        worst_error = 0.0;   // VTH against its final value while ready is high

    real closed_en_rise[$], closed_en_fall[$], closed_ready_rise[$];
    int  closed_cycles[$], closed_pre_cycles[$], closed_ready_cycle[$];

    logic en_sampled = 1'b0;

    always @(negedge clk) begin
        if (pre === 1'b1 && en !== 1'b1) fail("pre high with en low");
        if (ready === 1'b1 && en !== 1'b1) fail("ready high with en low");
        if (pre === 1'b1 && ready === 1'b1) fail("pre and ready high together");

        if (en === 1'b1) begin
            if (en_sampled !== 1'b1) open_window();
            window_cycles++;
            if (pre) window_pre_cycles++;
            if (ready && window_ready_cycle == 0) begin
                window_ready_cycle = window_cycles;
                window_ready_rise  = ready_rise;
            end
            if (!pre_flagged && pre !== (window_cycles <= PRE_CYCLES)) begin
                pre_flagged = 1;
                fail($sformatf("window from %.1f ns: pre is %b in cycle %0d of en",
                               window_en_rise, pre, window_cycles));
            end
            if (!ready_flagged && ready !== (window_cycles > READY_CYCLES)) begin
                ready_flagged = 1;
                fail($sformatf("window from %.1f ns: ready is %b in cycle %0d of en",
                               window_en_rise, ready, window_cycles));
            end
            if (ready) vth_ready.push_back(vth);
            window_vth_final = vth;
        end else if (en_sampled === 1'b1) begin
            close_window();
        end
        en_sampled = en;
    end

    // VTH at the very edge of ready, beside the falling-edge samples
    always @(posedge ready) if (en === 1'b1) vth_ready.push_back(vth);

    function automatic void open_window();
        window_range       = range_select;
        window_code        = code;
        window_en_rise     = en_rise;
        window_ready_rise  = 0.0;
        window_vth_final   = 0.0;
        window_cycles      = 0;
        window_pre_cycles  = 0;
        window_ready_cycle = 0;
        pre_flagged        = 0;
        ready_flagged      = 0;
        vth_ready.delete();
    endfunction

    function automatic void close_window();
        real full_scale, ideal;

        if (window_ready_cycle != 0) begin
            if (is_nan(window_vth_final))
                fail($sformatf("window from %.1f ns: final VTH is NaN", window_en_rise));
            foreach (vth_ready[i])
                if (is_nan(vth_ready[i])) begin
                    fail($sformatf("window from %.1f ns: ready high with VTH NaN", window_en_rise));
                    break;
                end
            foreach (vth_ready[i])
                if (window_vth_final != 0.0)
                    worst_error = max(worst_error, magnitude(vth_ready[i] / window_vth_final - 1.0));
            foreach (vth_ready[i]) begin
                if (magnitude(vth_ready[i] - window_vth_final) > TOLERANCE * magnitude(window_vth_final)) begin
                    fail($sformatf("window from %.1f ns: ready high with VTH at %.6f V, final %.6f V",
                                   window_en_rise, vth_ready[i], window_vth_final));
                    break;
                end
            end

            // A dead model would meet the 0.4% check at 0 V.
            full_scale = window_range ? 0.8 : 0.4;
            ideal      = full_scale * window_code / 256.0;
            if (magnitude(window_vth_final - ideal) > SANITY * full_scale)
                fail($sformatf("window from %.1f ns: final VTH %.6f V, code %0d ideally %.6f V",
                               window_en_rise, window_vth_final, window_code, ideal));
        end

        closed_en_rise.push_back(window_en_rise);
        closed_en_fall.push_back(en_fall);
        closed_ready_rise.push_back(window_ready_rise);
        closed_cycles.push_back(window_cycles);
        closed_pre_cycles.push_back(window_pre_cycles);
        closed_ready_cycle.push_back(window_ready_cycle);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real max(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // STIMULUS
    // Inputs change at a set skew after a rising clock edge. A skew of zero puts the change on
    // the edge itself through a nonblocking assignment, so the flops sample the old value and
    // Icarus has no race. Either way the change is first seen by the next rising edge, and en
    // follows on the third.
    task automatic wake_at(input logic value, input real skew, output real expected);
        @(posedge clk);
        expected = $realtime + 3 * PERIOD;
        if (skew == 0.0) wake <= value;
        else begin
            #(skew);
            wake = value;
        end
    endtask

    // The release passes the two reset flops and the two wake flops, so en follows on the fifth edge.
    task automatic reset_at(input logic value, input real skew, output real clock_edge);
        @(posedge clk);
        clock_edge = $realtime;
        if (skew == 0.0) rst_n <= value;
        else begin
            #(skew);
            rst_n = value;
        end
    endtask

    task automatic glitch(input logic value, input real offset, input real width);
        @(posedge clk);
        #(offset);
        wake = value;
        #(width);
        wake = ~value;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic set_channel(input logic select, input logic [7:0] value);
        if (en !== 1'b0) fail("range and code changed while awake");
        range_select = select;
        code         = value;
    endtask

    // CHECKS
    task automatic expect_rise(input real expected, input string what);
        wait_until(expected + 1.0);
        if (en !== 1'b1 || en_rise != expected)
            fail($sformatf("%s: en is %b, last rose at %.1f ns, expected at %.1f ns",
                           what, en, en_rise, expected));
    endtask

    task automatic expect_fall(input real expected, input string what);
        wait_until(expected + 1.0);
        if (en !== 1'b0 || en_fall != expected)
            fail($sformatf("%s: en is %b, last fell at %.1f ns, expected at %.1f ns",
                           what, en, en_fall, expected));
    endtask

    task automatic expect_low(input string what);
        if (en !== 1'b0 || pre !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s: en, pre, ready are %b%b%b, expected 000", what, en, pre, ready));
    endtask

    // A full window has pre for 25 cycles and ready exactly 125 cycles after en.
    function automatic void expect_full(input int window_length, input int pre_length,
                                        input int ready_cycle, input real delay, input string what);
        if (window_length <= READY_CYCLES) begin
            fail($sformatf("%s: en high for %0d cycles only", what, window_length));
            return;
        end
        if (pre_length != PRE_CYCLES)
            fail($sformatf("%s: pre high for %0d cycles", what, pre_length));
        if (ready_cycle == 0)
            fail($sformatf("%s: ready never rose", what));
        else if (delay != READY_CYCLES * PERIOD)
            fail($sformatf("%s: ready %.1f ns after en, expected %.1f ns",
                           what, delay, READY_CYCLES * PERIOD));
    endfunction

    function automatic void expect_last_full(input string what);
        expect_full(closed_cycles[$], closed_pre_cycles[$], closed_ready_cycle[$],
                    closed_ready_rise[$] - closed_en_rise[$], what);
    endfunction

    // The window still open, as it stands at the next falling edge
    task automatic expect_open_full(input string what);
        @(negedge clk);
        #1;
        if (en !== 1'b1 || en_sampled !== 1'b1) fail($sformatf("%s: en is low", what));
        else expect_full(window_cycles, window_pre_cycles, window_ready_cycle,
                         window_ready_rise - window_en_rise, what);
    endtask

    function automatic bit expect_closed(input int count, input string what);
        if (closed_cycles.size() != count) begin
            fail($sformatf("%s: %0d windows closed, expected %0d", what, closed_cycles.size(), count));
            return 0;
        end
        return 1;
    endfunction

    // CASES
    task automatic full_window(input logic select, input logic [7:0] value,
                               input real rise_skew, input real fall_skew, input string name);
        real expected;
        int  previous;

        case_name = name;
        previous    = closed_cycles.size();
        set_channel(select, value);

        wake_at(1'b1, rise_skew, expected);
        expect_rise(expected, "wake rise");
        cycles(READY_CYCLES + 20);

        wake_at(1'b0, fall_skew, expected);
        expect_fall(expected, "wake fall");
        cycles(3);
        expect_low("asleep");
        if (expect_closed(previous + 1, "one window")) expect_last_full("window");
    endtask

    // Wake falls in cycle at_cycle of en and stays low for low_cycles. The dropped window must
    // end without ready, and the next one must get the full pre and the full count.
    task automatic drop_during_count(input int at_cycle, input int low_cycles, input string name);
        real expected, expected_fall, expected_rise;
        int  previous;

        case_name = name;
        previous    = closed_cycles.size();

        wake_at(1'b1, 7.0, expected);
        expect_rise(expected, "first rise");
        cycles(at_cycle - 2);

        wake_at(1'b0, 11.0, expected_fall);
        cycles(low_cycles - 1);
        wake_at(1'b1, 11.0, expected_rise);
        wait_until(expected_rise + 1.0);
        if (en_fall != expected_fall || en_rise != expected_rise || en !== 1'b1)
            fail($sformatf("en fell at %.1f and rose at %.1f ns, expected %.1f and %.1f ns",
                           en_fall, en_rise, expected_fall, expected_rise));
        if (expect_closed(previous + 1, "dropped window") && closed_ready_cycle[$] != 0)
            fail($sformatf("ready rose in the dropped window, cycle %0d", closed_ready_cycle[$]));

        cycles(READY_CYCLES + 10);
        expect_open_full("window after the drop");

        wake_at(1'b0, 11.0, expected);
        expect_fall(expected, "final fall");
        cycles(3);
        void'(expect_closed(previous + 2, "two windows"));
    endtask

    // A 5 ns pulse is sampled only if it spans a rising edge. Either way the outputs must stay
    // consistent: a high pulse gives at most one cycle of en and pre, a low pulse at most one
    // cycle of sleep, followed by a full window.
    task automatic high_pulses(input string name);
        int sampled = 0;
        int previous;

        case_name = name;
        for (int step = 0; step < 20; step++) begin
            previous = closed_cycles.size();
            glitch(1'b1, 0.5 + step, 5.0);
            cycles(6);
            expect_low($sformatf("high pulse at %.1f ns", 0.5 + step));
            if (closed_cycles.size() > previous) begin
                sampled++;
                if (closed_cycles.size() != previous + 1 || closed_cycles[$] != 1
                        || closed_pre_cycles[$] != 1 || closed_ready_cycle[$] != 0)
                    fail($sformatf("high pulse at %.1f ns: en for %0d cycles, pre for %0d",
                                   0.5 + step, closed_cycles[$], closed_pre_cycles[$]));
            end
        end
        $display("seq_tb: %0d of 20 high pulses sampled", sampled);
    endtask

    task automatic low_pulses(input string name);
        real expected;
        int  sampled = 0;
        int  previous;

        case_name = name;
        wake_at(1'b1, 5.0, expected);
        expect_rise(expected, "rise");
        cycles(READY_CYCLES + 5);

        for (int step = 0; step < 20; step++) begin
            previous = closed_cycles.size();
            glitch(1'b0, 0.5 + step, 5.0);
            cycles(READY_CYCLES + 10);
            if (closed_cycles.size() == previous) begin
                if (en !== 1'b1 || pre !== 1'b0 || ready !== 1'b1)
                    fail($sformatf("low pulse at %.1f ns not sampled, but en, pre, ready are %b%b%b",
                                   0.5 + step, en, pre, ready));
            end else begin
                sampled++;
                if (closed_cycles.size() != previous + 1)
                    fail($sformatf("low pulse at %.1f ns closed %0d windows",
                                   0.5 + step, closed_cycles.size() - previous));
                else if (window_en_rise - closed_en_fall[$] != PERIOD)
                    fail($sformatf("low pulse at %.1f ns: en low for %.1f ns",
                                   0.5 + step, window_en_rise - closed_en_fall[$]));
                expect_open_full($sformatf("window after low pulse at %.1f ns", 0.5 + step));
            end
        end
        $display("seq_tb: %0d of 20 low pulses sampled", sampled);

        wake_at(1'b0, 5.0, expected);
        expect_fall(expected, "fall");
        cycles(3);
    endtask

    // Reset is asserted in cycle at_cycle of en with wake held high. The outputs drop at once,
    // stay low through reset, and the count starts afresh after the release.
    task automatic reset_mid_count(input int at_cycle, input real assert_skew,
                                   input real release_skew, input string name);
        real expected, clock_edge;
        int  previous, cut;

        case_name = name;
        previous    = closed_cycles.size();

        wake_at(1'b1, 3.0, expected);
        expect_rise(expected, "rise");
        cycles(at_cycle - 2);

        reset_at(1'b0, assert_skew, clock_edge);
        #0.1;
        expect_low("reset asserted");
        if (en_fall != clock_edge + assert_skew)
            fail($sformatf("en fell at %.1f ns, reset at %.1f ns", en_fall, clock_edge + assert_skew));
        for (int cycle = 1; cycle <= 8; cycle++) begin
            @(negedge clk);
            expect_low($sformatf("cycle %0d of reset, wake high", cycle));
        end

        reset_at(1'b1, release_skew, clock_edge);
        expect_rise(clock_edge + 5 * PERIOD, "release with wake high");
        cycles(READY_CYCLES + 10);
        expect_open_full("window after reset");
        if (expect_closed(previous + 1, "window cut by reset")) begin
            // The falling edge of the reset's own cycle is counted only if reset came after it.
            cut = at_cycle - 1 + (assert_skew > PERIOD / 2);
            if (closed_cycles[$] != cut)
                fail($sformatf("window cut after %0d cycles, expected %0d", closed_cycles[$], cut));
            if (at_cycle <= READY_CYCLES && closed_ready_cycle[$] != 0)
                fail("ready rose before reset in the cut window");
        end

        wake_at(1'b0, 9.0, expected);
        expect_fall(expected, "fall");
        cycles(3);
    endtask

    // Wake rises while reset is held, and the count must wait for the release.
    task automatic wake_through_reset(input string name);
        real expected, clock_edge;

        case_name = name;
        reset_at(1'b0, 4.0, clock_edge);
        cycles(3);
        wake_at(1'b1, 12.0, expected);
        cycles(10);
        expect_low("wake high in reset");

        reset_at(1'b1, 10.0, clock_edge);
        expect_rise(clock_edge + 5 * PERIOD, "release");
        cycles(READY_CYCLES + 10);
        expect_open_full("window after release");

        wake_at(1'b0, 10.0, expected);
        expect_fall(expected, "fall");
        cycles(3);
    endtask

    // SEQUENCE
    initial begin
        real clock_edge;

        #5 rst_n = 1'b0;
        cycles(4);
        @(negedge clk);
        expect_low("power-up reset");
        reset_at(1'b1, 10.0, clock_edge);
        cycles(6);
        expect_low("after release, wake low");

        full_window(1'b0, 8'd128, 10.0, 10.0, "clean wake, 0.4 V range, code 128");
        full_window(1'b1, 8'd85,  0.0,  0.0,  "wake on clock edges, 0.8 V range, code 85");
        full_window(1'b1, 8'd224, 1.0,  19.0, "wake 1 ns after and 1 ns before an edge, code 224");
        full_window(1'b0, 8'd32,  19.0, 1.0,  "wake 1 ns before and 1 ns after an edge, code 32");
        full_window(1'b1, 8'd171, 13.3, 6.7,  "wake off edges, 0.8 V range, code 171");

        set_channel(1'b1, 8'd128);
        drop_during_count(110, 4, "wake low for 4 cycles from cycle 110");
        drop_during_count(12, 3, "wake low for 3 cycles during pre");
        drop_during_count(123, 1, "wake low for 1 cycle, en dropped on the edge due for ready");

        set_channel(1'b0, 8'd200);
        high_pulses("5 ns high pulses while asleep");
        low_pulses("5 ns low pulses while awake");

        set_channel(1'b1, 8'd64);
        reset_mid_count(70, 3.0, 10.0, "reset off an edge at cycle 70");
        reset_mid_count(20, 0.0, 0.0, "reset on an edge during pre");
        reset_mid_count(140, 15.0, 5.0, "reset after ready");
        wake_through_reset("wake held high through reset");

        case_name = "end";
        cycles(5);
        expect_low("end");
        if (closed_cycles.size() < 20) fail($sformatf("only %0d windows seen", closed_cycles.size()));
        if (channel.error_count != 0) fail($sformatf("the model raised %0d errors", channel.error_count));

        $display("seq_tb: %0d windows, %0d failed checks, %0d NaN samples, VTH within %.2e%% of final while ready",
                 closed_cycles.size(), failures, nan_samples, 100.0 * worst_error);
        $display("failures = %0d", failures);
        $display("model_errors = %0d", channel.error_count);
        $display("seq_tb finished");
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("seq_tb: watchdog expired in case %s", case_name);
        $fatal(1);
    end

endmodule
