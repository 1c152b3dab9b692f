// Reset test of the sequencer: no output may be X or Z once reset is applied

`timescale 1ns / 1ps

module helvane_seq_reset_tb;

    localparam real PERIOD_NS = 250.0;

    logic       clk = 1'b0;
    logic       rst_n, test_en, start, cmp;
    logic [7:0] tap, word;
    logic       thsel, rst_det, strobe, chop, active, done;

    int unknowns = 0;
    int samples  = 0;

    helvane_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .start   (start),
        .cmp     (cmp),
        .tap     (tap),
        .thsel   (thsel),
        .rst_det (rst_det),
        .strobe  (strobe),
        .chop    (chop),
        .active  (active),
        .word    (word),
        .done    (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Count unknown output bits
    task automatic sample(input string phase);
        logic [21:0] lines;
        int          bad;
        lines = {done, active, rst_det, thsel, strobe, chop, tap, word};
        bad = 0;
        for (int k = 0; k < $bits(lines); k++)
            if ($isunknown(lines[k])) bad++;
        if (bad > 0 && unknowns < 20)
            $display("unknown at %0t ns (%s): %b", $time, phase, lines);
        unknowns += bad;
        samples++;
    endtask

    task automatic random_inputs(input int clocks, input bit keep_enabled);
        for (int n = 0; n < clocks; n++) begin
            @(posedge clk);
            #($urandom_range(200) + 10);
            cmp   = $urandom_range(1);
            start = ($urandom_range(15) == 0);
            if (!keep_enabled) test_en = ($urandom_range(63) != 0);
            @(negedge clk);
            sample("random inputs");
        end
    endtask

    initial begin
        // Every input unknown, then test_en alone low with rst_n still X
        rst_n   = 1'bx;
        test_en = 1'bx;
        start   = 1'bx;
        cmp     = 1'bx;
        #400 test_en = 1'b0;
        #1 sample("test_en low, rst_n unknown");
        repeat (3) @(negedge clk) sample("test_en low, rst_n unknown");

        // rst_n low with the other inputs unknown
        test_en = 1'bx;
        rst_n   = 1'b0;
        #1 sample("rst_n low, test_en unknown");
        repeat (3) @(negedge clk) sample("rst_n low, test_en unknown");

        // Inputs driven to defined values, reset released
        test_en = $urandom_range(1);
        start   = $urandom_range(1);
        cmp     = $urandom_range(1);
        repeat (2) @(negedge clk) sample("inputs defined, in reset");
        #37 rst_n = 1'b1;
        test_en = 1'b1;
        repeat (4) @(negedge clk) sample("reset released");

        // Random activity through whole runs, then with test_en toggling
        random_inputs(3000, 1'b1);
        random_inputs(3000, 1'b0);

        // Reset again in the middle of activity
        test_en = 1'b1;
        start   = 1'b1;
        repeat (300) @(posedge clk);
        #61 rst_n = 1'b0;
        #1 sample("second reset");
        #300 rst_n = 1'b1;
        random_inputs(400, 1'b1);

        $display("samples: %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
