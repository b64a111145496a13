// ============================================================================
// vernier_model.sv: vernier lane, step against the stage delay
// ============================================================================
`timescale 1ps/1fs

// The lane cell is the VCDL's cell on the filtered bias, so its stage delay
// comes from the same curve. Each stage adds
//     step = gain x (t_D - t_0)
// for its edge direction, where t_0 is the part of the stage delay that the
// bias does not control. A stage's own error scales its step.
module vernier_model (
    input  logic       din,
    input  logic [3:0] code,
    input  real        td,
    output logic       dout
);

    real gain_rise   = 0.0;      // step per stage delay, rising data edge
    real gain_fall   = 0.0;
    real t0          = 0.0;      // ps
    real latency     = 0.0;      // code-0 lane delay per stage delay
    real error_rise [1:15];      // relative step error of each stage
    real error_fall [1:15];

    initial
        for (int k = 1; k <= 15; k++) begin
            error_rise[k] = 0.0;
            error_fall[k] = 0.0;
        end

    function automatic real delay(input logic rising, input int stages, input real stage_delay);
        real total;
        total = latency * stage_delay;
        for (int k = 1; k <= stages; k++)
            total += (rising ? gain_rise * (1.0 + error_rise[k]) : gain_fall * (1.0 + error_fall[k]))
                     * (stage_delay - t0);
        return total;
    endfunction

    always @(din) dout <= #(delay(din, code, td)) din;

endmodule
