`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 20.0;

    logic clk   = 1'b0;
    logic run   = 1'b1;      // clock gate, to assert reset with no edge at all
    logic rst_n = 1'b1;
    logic wake  = 1'b0;
    logic en, pre, ready;

    always #(PERIOD / 2) if (run) clk = ~clk;

    wake_seq dut (.clk, .rst_n, .wake, .en, .pre, .ready);

    int unknown_outputs = 0;
    int failures        = 0;

    // Every output is checked on its own. An unknown output counts once per check, and a known
    // output that is not low counts as a failure.
    function automatic void check_low(input string what);
        logic [2:0] outputs = {en, pre, ready};
        string      names[3] = '{"en", "pre", "ready"};

        for (int i = 0; i < 3; i++) begin
            if (outputs[2 - i] !== 1'b0 && outputs[2 - i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN at %.1f ns, %s: %s is %b", $realtime, what, names[i], outputs[2 - i]);
            end else if (outputs[2 - i] !== 1'b0) begin
                failures++;
                $display("FAIL at %.1f ns, %s: %s is high", $realtime, what, names[i]);
            end
        end
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // POWER-UP
        // Reset falls ahead of the first clock edge, while every flop is still unknown, so only
        // the asynchronous path can clear them.
        #5 rst_n = 1'b0;
        #0.1 check_low("reset asserted at power-up");
        for (int cycle = 1; cycle <= 4; cycle++) begin
            @(negedge clk);
            check_low($sformatf("cycle %0d of reset", cycle));
        end

        // RELEASE WITH WAKE LOW
        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 1; cycle <= 20; cycle++) begin
            @(negedge clk);
            check_low($sformatf("cycle %0d after release, wake low", cycle));
        end

        // RESET WHILE AWAKE
        @(negedge clk) wake = 1'b1;
        cycles(40);
        #3 rst_n = 1'b0;
        #0.1 check_low("reset asserted in the count, wake high");
        @(negedge clk) wake = 1'b0;
        cycles(2);
        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 1; cycle <= 20; cycle++) begin
            @(negedge clk);
            check_low($sformatf("cycle %0d after the second release, wake low", cycle));
        end

        // RESET ON A STOPPED CLOCK
        // Awake first, so the outputs are high when reset is asserted.
        @(negedge clk) wake = 1'b1;
        cycles(200);
        @(negedge clk);
        if (en !== 1'b1 || ready !== 1'b1) begin
            failures++;
            $display("FAIL at %.1f ns: en, pre, ready are %b%b%b after 200 cycles awake", $realtime, en, pre, ready);
        end
        run = 1'b0;
        #(3 * PERIOD) rst_n = 1'b0;
        #0.1 check_low("reset asserted with the clock stopped");
        wake = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        #0.1 check_low("reset released with the clock stopped");
        #(PERIOD) run = 1'b1;
        for (int cycle = 1; cycle <= 20; cycle++) begin
            @(negedge clk);
            check_low($sformatf("cycle %0d after the clock restarted, wake low", cycle));
        end

        $display("seq_reset_tb: %0d unknown outputs, %0d failed checks", unknown_outputs, failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("seq_reset_tb finished");
        $finish;
    end

    initial begin
        #100_000;
        $display("seq_reset_tb: watchdog expired");
        $fatal(1);
    end

endmodule
