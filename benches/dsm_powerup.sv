// ============================================================================
// dsm_powerup.sv: modulator with a power-up state for co-simulation
// ============================================================================
`timescale 1ns/1ps

// Registers in silicon come up at some level, never unknown. Benches that hold
// EN high from the start never reset the modulator, so the reset synchroniser
// is given the cleared level that a power-up may leave. It then releases the
// accumulator's reset two clocks later, as after EN. The RTL itself stays
// four-state, so its own reset test still sees an unknown output.
module dsm_powerup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       sel_next
);

    dsm core (
        .clk      (clk),
        .rst_n    (rst_n),
        .word     (word),
        .sel_next (sel_next)
    );

    initial core.reset_sync = 2'b00;

endmodule
