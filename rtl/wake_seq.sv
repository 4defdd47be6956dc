// Wake-up sequencer that drives the enable, precharge and ready of one strobe-ref channel.
module wake_seq #(
    parameter int PRE_CYCLES   = 25,   // 0.5 us at 50 MHz
    parameter int READY_CYCLES = 125   // 2.5 us at 50 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic en,
    output logic pre,
    output logic ready
);

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WAKE SYNCHRONISER
    logic [1:0] wake_sync;
    logic       awake;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) wake_sync <= 2'b00;
        else          wake_sync <= {wake_sync[0], wake};

    assign awake = wake_sync[1];

    // CYCLE COUNT
    // Cleared on every sampled low of wake, so each rise of en gets the full precharge
    // and the full count to ready.
    logic [$clog2(READY_CYCLES+1)-1:0] count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                  count <= '0;
        else if (!awake)               count <= '0;
        else if (count != READY_CYCLES) count <= count + 1'b1;

    // OUTPUTS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en    <= 1'b0;
            pre   <= 1'b0;
            ready <= 1'b0;
        end else begin
            en    <= awake;
            pre   <= awake && count < PRE_CYCLES;
            ready <= awake && count == READY_CYCLES;
        end

endmodule
