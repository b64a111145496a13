// ============================================================================
// vcdl_model.sv: delay line, stage delay against VCTRL
// ============================================================================
`timescale 1ps/1fs

// Taps count from REFB, which leaves the pre-stage through the same buffer as
// every tap, so tap k follows REFB by k stage delays.
module vcdl_model (
    input  logic ref_in,
    input  real  vctrl,
    output logic refb,
    output logic p9,
    output logic p10,
    output real  td
);

    // ------------------------------------------------------------ measured curve
    // 1/t_D is nearly linear in VCTRL above the window bottom, so it is the
    // interpolated quantity. Points are in rising VCTRL.
    localparam int MOST = 16;
    real control [0:MOST-1];     // V
    real rate    [0:MOST-1];     // 1/ps
    int  points = 0;
    real buffer_delay = 0.0;     // ps, REF to REFB

    function automatic real stage_delay(input real v);
        int k;
        if (points < 2)
            $fatal(1, "vcdl_model: no stage delay curve");
        if (v <= control[0])
            return 1.0 / rate[0];
        for (k = 1; k < points; k++)
            if (v <= control[k])
                return 1.0 / (rate[k-1] + (rate[k] - rate[k-1]) * (v - control[k-1]) / (control[k] - control[k-1]));
        return 1.0 / (rate[points-1] + (rate[points-1] - rate[points-2]) * (v - control[points-1])
                      / (control[points-1] - control[points-2]));
    endfunction

    // ------------------------------------------------------------ line
    // An edge takes the stage delay of the moment it enters.
    always @(ref_in) begin
        td = stage_delay(vctrl);
        refb <= #(buffer_delay) ref_in;
        p9   <= #(buffer_delay + 9.0 * td) ref_in;
        p10  <= #(buffer_delay + 10.0 * td) ref_in;
    end

endmodule
