// ============================================================================
// lanebias_model.sv: lane bias filter as a lag on the control
// ============================================================================
`timescale 1ps/1fs

// The bias generator follows VCTRL within a few hundred picoseconds, so the
// lane's filtered rails are modelled as VCTRL through one pole, with the mean
// of the two rails' time constants.
module lanebias_model (
    input  real vctrl,
    output real vlane
);

    real tau  = 15000.0;         // ps
    real tick = 100.0;           // ps

    initial begin
        vlane = vctrl;
        forever begin
            #(tick);
            vlane = vctrl + (vlane - vctrl) * $exp(-tick / tau);
        end
    end

endmodule
