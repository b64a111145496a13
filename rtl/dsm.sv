// ============================================================================
// dsm.sv: first-order delta-sigma modulator for the tap selector
// ============================================================================
`timescale 1ns/1ps

// The select register itself is a kit flip-flop outside this module, clocked
// by the same buffered tap, so sel_next is combinational from the accumulator.
module dsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       sel_next
);

    logic [1:0] reset_sync;
    logic       reset_n_sync;
    logic [8:0] sum;
    logic [7:0] acc;

    // ------------------------------------------------------------ reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n_sync = reset_sync[1];

    // ------------------------------------------------------------ accumulator
    assign sum = {1'b0, acc} + {1'b0, word};

    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            acc <= 8'd0;
        else
            acc <= sum[7:0];
    end

    // ------------------------------------------------------------ next select
    assign sel_next = reset_n_sync & sum[8];

endmodule
