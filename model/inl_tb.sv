// ============================================================================
// inl_tb.sv: model lane over every code, mismatch samples
// ============================================================================
`timescale 1ps/1fs

// The lane model on a held stage delay. The sample file holds one line of
// fit (t_D in ps, rising and falling gain, latency, sample count), then one
// line per sample of the relative step errors of stages 1 to 15, rising then
// falling. Each code carries one rising and one falling data edge, 5 ns
// apart, which is longer than the lane's latency, and the code moves only
// once both have left the lane.
module inl_tb;

    string samples_file = "inl_samples.txt";
    string delays_file = "inl_delays.csv";
    real   period = 10000.0;     // ps

    logic       din = 1'b0;
    logic [3:0] code = 4'd0;
    logic       dout;
    real        td;
    real        value, launched;
    int         input_file, output_file, count, found, current, launched_code;

    vernier_model lane (
        .din  (din),
        .code (code),
        .td   (td),
        .dout (dout)
    );

    always @(dout) $fdisplay(output_file, "%0d,%0d,%0d,%.4f", current, launched_code, dout, $realtime - launched);

    initial begin
        void'($value$plusargs("samples=%s", samples_file));
        void'($value$plusargs("delays=%s", delays_file));
        input_file = $fopen(samples_file, "r");
        output_file = $fopen(delays_file, "w");
        if (input_file == 0 || output_file == 0)
            $fatal(1, "inl_tb: cannot open %s or %s", samples_file, delays_file);
        found = $fscanf(input_file, "%f %f %f %f %d", td, lane.gain_rise, lane.gain_fall, lane.latency, count);
        if (found != 5)
            $fatal(1, "inl_tb: %s has no fit line", samples_file);
        lane.t0 = 0.0;
        $fdisplay(output_file, "sample,code,level,delay_ps");

        for (int sample = 0; sample < count; sample++) begin
            for (int k = 1; k <= 15; k++) begin
                found = $fscanf(input_file, "%f", value);
                if (found != 1) $fatal(1, "inl_tb: sample %0d is short", sample);
                lane.error_rise[k] = value;
            end
            for (int k = 1; k <= 15; k++) begin
                found = $fscanf(input_file, "%f", value);
                if (found != 1) $fatal(1, "inl_tb: sample %0d is short", sample);
                lane.error_fall[k] = value;
            end
            current = sample;
            for (int c = 0; c < 16; c++) begin
                code = c;
                #1000;
                launched = $realtime;
                launched_code = c;
                din = 1'b1;
                #(period / 2);
                launched = $realtime;
                din = 1'b0;
                #(period / 2 - 1000);
            end
            #(period);
        end
        #(period);
        $fclose(output_file);
        $finish;
    end

endmodule
