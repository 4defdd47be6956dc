`timescale 1ns / 1ps

// Wraps wake_seq in one input vector and one output vector for d_cosim.
module duty_seq (
    input  logic [2:0] inputs,   // clk, rst_n, wake
    output logic [2:0] outputs   // en, pre, ready
);

    wake_seq sequencer (
        .clk   (inputs[2]),
        .rst_n (inputs[1]),
        .wake  (inputs[0]),
        .en    (outputs[2]),
        .pre   (outputs[1]),
        .ready (outputs[0])
    );

endmodule
