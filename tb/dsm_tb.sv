// ============================================================================
// dsm_tb.sv: self-checking and reset testbench of the modulator
// ============================================================================
`timescale 1ns/1ps

module dsm_tb;

    // ------------------------------------------------------------ settings
    localparam real PERIOD_NS    = 5.0;
    localparam int  PATTERN      = 256;
    localparam int  FIRST_WORD   = 64;
    localparam int  LAST_WORD    = 192;
    localparam int  WORD_STEP    = 16;
    localparam int  SETTLE       = 4;
    localparam int  MID_PATTERN  = 37;
    localparam int  RESET_CLOCKS = 3;
    localparam int  MARGIN       = 8;
    localparam int  MOST_CLOCKS  = 8000;

    // Inputs change this far after a rising edge, never on it, to keep the
    // bench free of races with the registers.
    localparam real WORD_NS      = 1.1;
    localparam real ASSERT_NS    = 1.7;
    localparam real RELEASE_NS   = 1.3;

    // ------------------------------------------------------------ design
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] word;
    logic       sel;

    dsm_select dut (
        .clk   (clk),
        .rst_n (rst_n),
        .word  (word),
        .sel   (sel)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------ reference model
    // The same equation in integer arithmetic. The synchroniser releases the
    // accumulator at the second clock after rst_n rises, and the accumulator
    // adds the word mod 256 from the next clock on. Its carry is registered
    // once to SEL.
    int   model_stages;
    int   model_acc;
    logic model_sel_next;
    logic model_sel;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_stages <= 0;
            model_acc    <= 0;
        end else begin
            if (model_stages == 2)
                model_acc <= (model_acc + word) % PATTERN;
            model_stages <= (model_stages < 2) ? model_stages + 1 : 2;
        end
    end

    assign model_sel_next = (model_stages == 2) && (model_acc + word >= PATTERN);

    always @(posedge clk)
        model_sel <= model_sel_next;

    // ------------------------------------------------------------ failures
    int failures = 0;

    function automatic void fail(string text);
        failures++;
        $display("FAIL %t: %s", $realtime, text);
    endfunction

    // ------------------------------------------------------------ unknown outputs
    bit watch_sel_next = 1'b0;
    bit watch_sel      = 1'b0;

    always @(dut.sel_next)
        if (watch_sel_next && $isunknown(dut.sel_next))
            fail($sformatf("sel_next went to %b", dut.sel_next));

    always @(sel)
        if (watch_sel && $isunknown(sel))
            fail($sformatf("SEL went to %b", sel));

    // ------------------------------------------------------------ cycle compare
    bit comparing = 1'b0;
    int compared  = 0;

    always @(negedge clk) begin
        if (comparing) begin
            compared++;
            if (dut.sel_next !== model_sel_next)
                fail($sformatf("sel_next %b against model %b (word %0d)",
                               dut.sel_next, model_sel_next, word));
            if (sel !== model_sel)
                fail($sformatf("SEL %b against model %b (word %0d)",
                               sel, model_sel, word));
        end
    end

    // ------------------------------------------------------------ density
    task automatic count_ones(int value, string when);
        int ones = 0;

        repeat (PATTERN) begin
            @(negedge clk);
            ones += (sel === 1'b1);
        end

        if (ones != value)
            fail($sformatf("%0d ones of SEL in %0d clocks %s, expected %0d (word %0d)",
                           ones, PATTERN, when, value, value));
    endtask

    // ------------------------------------------------------------ one word
    // A reset in mid-pattern, asserted and released between clock edges, with
    // the compare running through it.
    task automatic run_word(int value);
        @(posedge clk);
        #(WORD_NS) word = 8'(value);
        repeat (SETTLE) @(posedge clk);
        count_ones(value, "before the reset");

        repeat (MID_PATTERN) @(posedge clk);
        #(ASSERT_NS);
        while (model_acc == 0) begin
            @(posedge clk);
            #(ASSERT_NS);
        end
        rst_n = 1'b0;

        repeat (RESET_CLOCKS) @(posedge clk);
        #(RELEASE_NS) rst_n = 1'b1;

        repeat (SETTLE) @(posedge clk);
        count_ones(value, "after the reset");
        repeat (MARGIN) @(posedge clk);
    endtask

    // ------------------------------------------------------------ sequence
    int words = 0;

    initial begin
        $timeformat(-9, 1, " ns", 10);
        word = 8'(FIRST_WORD);

        // Power-up, every register unknown
        #1;
        if (!$isunknown(dut.modulator.reset_sync))
            fail("reset synchroniser known at power-up");
        if (!$isunknown(dut.modulator.acc))
            fail("accumulator known at power-up");
        if (!$isunknown(sel))
            fail("SEL known at power-up");

        // The asynchronous clear makes sel_next known at once. The select
        // register has no reset, so SEL is known one clock later.
        rst_n = 1'b0;
        #0.1;
        watch_sel_next = 1'b1;
        if ($isunknown(dut.sel_next))
            fail($sformatf("sel_next %b with the reset asserted", dut.sel_next));

        @(posedge clk);
        #0.1;
        watch_sel = 1'b1;
        comparing = 1'b1;
        if ($isunknown(sel))
            fail($sformatf("SEL %b one clock into the reset", sel));

        repeat (RESET_CLOCKS) @(posedge clk);
        #(RELEASE_NS) rst_n = 1'b1;

        // Word grid
        for (int value = FIRST_WORD; value <= LAST_WORD; value += WORD_STEP) begin
            run_word(value);
            words++;
        end

        if (compared < words * 2 * PATTERN)
            fail($sformatf("only %0d clocks compared", compared));

        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------ watchdog
    initial begin
        repeat (MOST_CLOCKS) @(posedge clk);
        fail($sformatf("sequence not finished after %0d clocks", MOST_CLOCKS));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
