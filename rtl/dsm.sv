// ============================================================================
// dsm.sv: first-order delta-sigma modulator for the tap selector
// ============================================================================
`timescale 1ns/1ps

module dsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       sel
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
        if (!reset_n_sync) begin
            acc <= 8'd0;
            sel <= 1'b0;
        end else begin
            acc <= sum[7:0];
            sel <= sum[8];
        end
    end

endmodule
