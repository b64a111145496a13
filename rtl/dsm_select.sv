// ============================================================================
// dsm_select.sv: modulator with its kit select register
// ============================================================================
`timescale 1ns/1ps

// The select register is the kit flip-flop by name, as in the transistor
// netlist, so that the flow times clock to SEL through the same cell.
module dsm_select (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       sel
);

    logic sel_next;

    dsm modulator (
        .clk      (clk),
        .rst_n    (rst_n),
        .word     (word),
        .sel_next (sel_next)
    );

    sky130_fd_sc_hd__dfxtp_2 select_register (
        .CLK (clk),
        .D   (sel_next),
        .Q   (sel)
    );

endmodule
