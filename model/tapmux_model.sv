// ============================================================================
// tapmux_model.sv: tap 9/10 selector and matched reference path
// ============================================================================
`timescale 1ps/1fs

module tapmux_model (
    input  logic p9,
    input  logic p10,
    input  logic refb,
    input  logic sel,
    output logic fb,
    output logic rref
);

    // ------------------------------------------------------------ path delays
    real tap9_rise  = 0.0;       // ps, P9 to FB
    real tap9_fall  = 0.0;
    real tap10_rise = 0.0;       // ps, P10 to FB
    real tap10_fall = 0.0;
    real ref_rise   = 0.0;       // ps, REFB to RREF
    real ref_fall   = 0.0;

    logic from9, from10;

    always @(p9)   from9  <= #(p9   ? tap9_rise  : tap9_fall)  p9;
    always @(p10)  from10 <= #(p10  ? tap10_rise : tap10_fall) p10;
    always @(refb) rref   <= #(refb ? ref_rise   : ref_fall)   refb;

    // SEL moves while both taps are high, so the switch makes no edge.
    assign fb = sel ? from10 : from9;

endmodule
