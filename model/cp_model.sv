// ============================================================================
// cp_model.sv: charge pump and ladder loop filter
// ============================================================================
`timescale 1ps/1fs

// The pump drives C1, R runs from C1 to C2, and VCTRL is taken across C2. The
// pump current is constant between edges of UP, DN and PRESET, so the filter is
// stepped by its exact solution from one edge to the next, and on a 100 ps tick
// so that VCTRL is fresh whenever the line reads it.
module cp_model (
    input  logic up,
    input  logic dn,
    input  logic preset,
    input  real  vdd,
    output real  vctrl,
    output real  vc1
);

    // ------------------------------------------------------------ measured pump
    // Currents in A at output levels in V; idle is the pump's own current with
    // UP and DN off (the start path near the window bottom). Each reset pulse
    // adds the switching charge that the DC currents do not explain.
    localparam int MOST = 8;
    real level     [0:MOST-1];
    real source    [0:MOST-1];
    real sink      [0:MOST-1];
    real idle      [0:MOST-1];
    real switching [0:MOST-1];   // C per reset pulse
    int  levels = 0;

    // ------------------------------------------------------------ ladder
    real c1 = 1e-12;             // F
    real c2 = 1e-12;             // F
    real r  = 10e3;              // ohm
    real tick = 100.0;           // ps

    real current = 0.0;          // A into C1
    real last = 0.0;             // ps

    // Interval k (1 to levels - 1) that holds v, and the share of the way
    // across it, held within the table's ends.
    function automatic int interval(input real v);
        int k;
        if (levels < 2)
            $fatal(1, "cp_model: no pump table");
        for (k = 1; k < levels - 1; k++)
            if (v <= level[k])
                return k;
        return levels - 1;
    endfunction

    function automatic real share(input real v, input int k);
        real w;
        w = (v - level[k-1]) / (level[k] - level[k-1]);
        return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
    endfunction

    // Total charge ramps with the current; the difference across R settles to
    // i tau / C1 with tau = R C1 C2 / (C1 + C2).
    task automatic advance;
        real span, total, difference, tau, settled;
        span = ($realtime - last) * 1e-12;
        last = $realtime;
        if (preset) begin
            vc1 = vdd;
            vctrl = vdd;
        end else if (span > 0.0) begin
            tau = r * c1 * c2 / (c1 + c2);
            total = c1 * vc1 + c2 * vctrl + current * span;
            settled = current * tau / c1;
            difference = settled + (vc1 - vctrl - settled) * $exp(-span / tau);
            vctrl = (total - c1 * difference) / (c1 + c2);
            vc1 = vctrl + difference;
        end
    endtask

    task automatic pump_current;
        int  k;
        real w;
        k = interval(vc1);
        w = share(vc1, k);
        current = idle[k-1] + w * (idle[k] - idle[k-1]);
        if (up) current += source[k-1] + w * (source[k] - source[k-1]);
        if (dn) current -= sink[k-1] + w * (sink[k] - sink[k-1]);
    endtask

    // ------------------------------------------------------------ events
    initial begin
        vc1 = 0.0;
        vctrl = 0.0;
        forever begin
            #(tick);
            advance;
            pump_current;
        end
    end

    always @(up or dn or preset) begin
        advance;
        pump_current;
    end

    always @(negedge up) if (!preset) begin : reset_charge
        int k;
        advance;
        k = interval(vc1);
        vc1 += (switching[k-1] + share(vc1, k) * (switching[k] - switching[k-1])) / c1;
    end

endmodule
