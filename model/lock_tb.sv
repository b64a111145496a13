// ============================================================================
// lock_tb.sv: model lock from EN, IP lane against a code-0 lane
// ============================================================================
`timescale 1ps/1fs

// As the whole-circuit lock bench: REF and DIN from one source, EN early, the
// IP lane at code 15 and a second lane at code 0 on the same bias. Every lane
// edge and the loop's state once a period go to the edge file.
module lock_tb;

    real period = 5000.0;        // ps
    real enable = 20000.0;       // ps
    real stop   = 600000.0;      // ps
    int  word   = 80;
    string edges = "model_edges.csv";

    logic source = 1'b0;
    logic en = 1'b0;
    logic dout_ip, dout_ref;
    real  vctrl, lane_td;
    int   file;

    deskew_model dut (
        .reference (source),
        .en        (en),
        .word      (word[7:0]),
        .code      (4'd15),
        .din       (source),
        .dout      (dout_ip),
        .vctrl     (vctrl),
        .lane_td   (lane_td)
    );

    vernier_model second_lane (
        .din  (source),
        .code (4'd0),
        .td   (lane_td),
        .dout (dout_ref)
    );

    // The second lane is the IP's lane at another code, so it shares its fit.
    initial begin
        #1;
        second_lane.gain_rise = dut.lane.gain_rise;
        second_lane.gain_fall = dut.lane.gain_fall;
        second_lane.t0        = dut.lane.t0;
        second_lane.latency   = dut.lane.latency;
    end

    // ------------------------------------------------------------ stimulus
    initial begin
        void'($value$plusargs("word=%d", word));
        void'($value$plusargs("stop_ps=%f", stop));
        void'($value$plusargs("edges=%s", edges));
        file = $fopen(edges, "w");
        if (file == 0)
            $fatal(1, "lock_tb: cannot write %s", edges);
        $fdisplay(file, "kind,level,time_ps,vctrl,td_ps");
        #(enable) en = 1'b1;
    end

    initial begin
        #2000;
        forever begin
            source = 1'b1;
            #(period / 2);
            source = 1'b0;
            #(period / 2);
        end
    end

    // ------------------------------------------------------------ records
    always @(dout_ip)  $fdisplay(file, "ip,%0d,%.4f,%.6f,%.4f", dout_ip, $realtime, vctrl, lane_td);
    always @(dout_ref) $fdisplay(file, "ref,%0d,%.4f,%.6f,%.4f", dout_ref, $realtime, vctrl, lane_td);
    always @(posedge dut.p10) $fdisplay(file, "loop,%0d,%.4f,%.6f,%.4f", dut.sel, $realtime, vctrl, dut.td);

    initial begin
        #1;
        #(stop);
        $fclose(file);
        $finish;
    end

endmodule
