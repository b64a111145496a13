// ============================================================================
// deskew_model.sv: real-number model of the deskew delay
// ============================================================================
`timescale 1ps/1fs

// The loop locks the mean selected tap, N_eff = 9 + WORD/256, to one period,
// less the selector's offset and the static offset of detector and pump:
//     N_eff x t_D = T - (t_FB - t_RREF) - t_offset
// and the lane's step follows t_D through the lane filter. The modulator is
// the RTL itself. Parameters come from deskew_params.svh, which the model
// bench writes from the block benches at one corner.
module deskew_model (
    input  logic       reference,
    input  logic       en,
    input  logic [7:0] word,
    input  logic [3:0] code,
    input  logic       din,
    output logic       dout,
    output real        vctrl,
    output real        lane_td
);

    real  vdd          = 1.8;    // V
    real  select_delay = 700.0;  // ps, P10 to SEL through the kit flip-flop

    logic refb, p9, p10, fb, rref, up, dn, rst_n;
    logic sel_next, sel;
    real  td, vc1, vlane;

    initial begin
        `include "deskew_params.svh"
    end

    // ------------------------------------------------------------ loop
    vcdl_model line (
        .ref_in (reference),
        .vctrl  (vctrl),
        .refb   (refb),
        .p9     (p9),
        .p10    (p10),
        .td     (td)
    );

    tapmux_model selector (
        .p9   (p9),
        .p10  (p10),
        .refb (refb),
        .sel  (sel),
        .fb   (fb),
        .rref (rref)
    );

    pfd_model detector (
        .rref  (rref),
        .fb    (fb),
        .en    (en),
        .up    (up),
        .dn    (dn),
        .rst_n (rst_n)
    );

    cp_model pump (
        .up     (up),
        .dn     (dn),
        .preset (!rst_n),
        .vdd    (vdd),
        .vctrl  (vctrl),
        .vc1    (vc1)
    );

    // ------------------------------------------------------------ modulator and select register
    dsm modulator (
        .clk      (p10),
        .rst_n    (rst_n),
        .word     (word),
        .sel_next (sel_next)
    );

    initial sel = 1'b0;
    always @(posedge p10) sel <= #(select_delay) sel_next;

    // ------------------------------------------------------------ lane
    lanebias_model filter (
        .vctrl (vctrl),
        .vlane (vlane)
    );

    always @(vlane) lane_td = line.stage_delay(vlane);

    vernier_model lane (
        .din  (din),
        .code (code),
        .td   (lane_td),
        .dout (dout)
    );

endmodule
