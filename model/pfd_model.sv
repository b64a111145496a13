// ============================================================================
// pfd_model.sv: tri-state detector with reset delay and offset
// ============================================================================
`timescale 1ps/1fs

// The enable synchroniser releases just after an RREF edge, so the first edge
// that the detector acts on is the early FB edge of the same launch. The
// harmonic block and the edge skip are not modelled: the model starts from the
// preset, where neither acts.
module pfd_model (
    input  logic rref,
    input  logic fb,
    input  logic en,
    output logic up,
    output logic dn,
    output logic rst_n
);

    // ------------------------------------------------------------ measured widths
    // At zero skew DN outlasts UP by offset; the shorter pulse is the reset delay.
    real reset_delay   = 300.0;  // ps
    real offset        = 0.0;    // ps, DN width less UP width at zero skew
    real release_delay = 100.0;  // ps, RREF edge to release

    logic sync;
    logic clear;
    logic rref_late, fb_late;

    // ------------------------------------------------------------ enable synchroniser
    always @(posedge rref or negedge en)
        if (!en) sync <= 1'b0;
        else     sync <= 1'b1;

    always @(posedge rref or negedge en)
        if (!en) rst_n <= 1'b0;
        else     rst_n <= #(release_delay) sync;

    // ------------------------------------------------------------ detector
    always @(rref) rref_late <= #(offset > 0.0 ? offset : 0.0) rref;
    always @(fb)   fb_late   <= #(offset < 0.0 ? -offset : 0.0) fb;

    always @(posedge rref_late or posedge clear or negedge rst_n)
        if (!rst_n || clear) up <= 1'b0;
        else                 up <= 1'b1;

    always @(posedge fb_late or posedge clear or negedge rst_n)
        if (!rst_n || clear) dn <= 1'b0;
        else                 dn <= 1'b1;

    always @(up or dn) clear <= #(reset_delay) up & dn;

endmodule
