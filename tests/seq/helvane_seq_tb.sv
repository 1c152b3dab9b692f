// Self-checking testbench of the sequencer around the test path stand-in

`timescale 1ns / 1ps

module helvane_seq_tb;

    localparam real PERIOD_NS   = 250.0;
    localparam int  STEP_CLOCKS = 160;
    localparam int  WARM_CLOCKS = 32;
    localparam int  RUN_CLOCKS  = WARM_CLOCKS + 8 * STEP_CLOCKS;
    localparam real LOWER_MVPP  = 113.0;
    localparam real UPPER_MVPP  = 226.0;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n    = 1'b0;
    logic       test_en  = 1'b0;
    logic       start    = 1'b0;
    logic       cmp;
    logic [7:0] tap, word;
    logic       thsel, rst_det, strobe, active, done;
    logic       ten;

    int failures = 0;
    int runs     = 0;

    assign ten = test_en & active;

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
        .active  (active),
        .word    (word),
        .done    (done)
    );

    test_path_stand_in #(
        .LOWER_MVPP (LOWER_MVPP),
        .UPPER_MVPP (UPPER_MVPP)
    ) test_path (
        .tap    (tap),
        .thsel  (thsel),
        .strobe (strobe),
        .ten    (ten),
        .cmp    (cmp)
    );

    // Clock
    // The clock stays at its last level while clock_on is low.
    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Step protocol monitor
    int   offset, step_seen, active_clocks;
    logic was_active = 1'b0;

    always @(negedge clk) begin
        if (!$onehot0(tap) || $isunknown(tap))
            fail($sformatf("tap %b is not one-hot", tap));
        if (active !== (tap != 8'd0))
            fail($sformatf("active %b with tap %b", active, tap));
        if (active === 1'b1) begin
            if (!was_active) begin
                offset        = -WARM_CLOCKS;
                step_seen     = 0;
                active_clocks = 0;
                if (word !== 8'd0 || done !== 1'b0)
                    fail("word or done not cleared at the start of a run");
            end else begin
                offset++;
                if (offset == STEP_CLOCKS) begin
                    offset = 0;
                    step_seen++;
                end
            end
            active_clocks++;
            if (tap !== 8'(1 << step_seen))
                fail($sformatf("tap %b in step %0d", tap, step_seen));
            if (rst_det !== (offset <= 15))
                fail($sformatf("rst_det %b at clock %0d", rst_det, offset));
            if (strobe !== (offset == 80 || offset == 144))
                fail($sformatf("strobe %b at clock %0d", strobe, offset));
            if (thsel !== (offset >= 81 && offset <= 144))
                fail($sformatf("thsel %b at clock %0d", thsel, offset));
            if (done !== 1'b0)
                fail("done while active");
        end else begin
            if (rst_det !== 1'b0 || thsel !== 1'b0 || strobe !== 1'b0)
                fail("control line high while idle");
            if (was_active && done === 1'b1 && active_clocks != RUN_CLOCKS)
                fail($sformatf("run took %0d clocks", active_clocks));
        end
        was_active = (active === 1'b1);
    end

    // Stimulus helpers
    task automatic set_level(input int step, input real mvpp);
        test_path.level_mvpp[step] = mvpp;
    endtask

    // Passing steps sit at 160 mVpp, failing steps alternate low and high.
    task automatic set_pattern(input logic [7:0] pass);
        for (int k = 0; k < 8; k++)
            set_level(k, pass[k] ? 160.0 : (k % 2 ? 300.0 : 80.0));
    endtask

    function automatic logic [7:0] expected_word();
        logic [7:0] bits;
        for (int k = 0; k < 8; k++)
            bits[k] = test_path.level_mvpp[k] > LOWER_MVPP
                   && !(test_path.level_mvpp[k] > UPPER_MVPP);
        return bits;
    endfunction

    task automatic pulse_start(input real phase_ns, input real width_ns);
        @(posedge clk);
        #(phase_ns) start = 1'b1;
        #(width_ns) start = 1'b0;
    endtask

    task automatic wait_active(input string name);
        for (int k = 0; k < 8 && active !== 1'b1; k++) @(posedge clk);
        #1;
        if (active !== 1'b1) fail({name, ": no run after start"});
    endtask

    task automatic wait_done(input string name);
        for (int k = 0; k < RUN_CLOCKS + 8 && done !== 1'b1; k++) @(posedge clk);
        #1;
        if (done !== 1'b1) fail({name, ": done never set"});
    endtask

    task automatic run_case(input string name, input logic [7:0] expected);
        runs++;
        pulse_start(40.0 + 7.0 * runs, 300.0);
        wait_active(name);
        wait_done(name);
        if (word !== expected)
            fail($sformatf("%s: word %b, expected %b", name, word, expected));
        repeat (4) @(posedge clk);
    endtask

    task automatic expect_all_low(input string name);
        if ({tap, thsel, rst_det, strobe, active, ten, word, done} !== '0)
            fail($sformatf("%s: tap %b thsel %b rst_det %b strobe %b active %b word %b done %b",
                           name, tap, thsel, rst_det, strobe, active, word, done));
    endtask

    task automatic wait_step_clock(input int step, input int clock);
        while (!(active === 1'b1 && offset == clock && step_seen == step)) begin
            @(negedge clk);
            #1;
        end
    endtask

    // Cases
    initial begin
        logic [7:0] expected;

        #1000 rst_n = 1'b1;
        #500  test_en = 1'b1;
        repeat (4) @(posedge clk);

        // All pass and all fail
        set_pattern(8'hFF);
        run_case("all pass", 8'hFF);
        for (int k = 0; k < 8; k++) set_level(k, 80.0);
        run_case("all fail low", 8'h00);
        for (int k = 0; k < 8; k++) set_level(k, 300.0);
        run_case("all fail high", 8'h00);

        // Mixed words
        set_pattern(8'hDB);
        run_case("mixed DB", 8'hDB);
        set_pattern(8'h5A);
        run_case("mixed 5A", 8'h5A);
        set_pattern(8'h81);
        run_case("mixed 81", 8'h81);

        // Levels close to the window edges
        set_level(0, 114.0);
        set_level(1, 112.0);
        set_level(2, 225.0);
        set_level(3, 227.0);
        set_level(4, 160.0);
        set_level(5, 113.5);
        set_level(6, 226.5);
        set_level(7, 50.0);
        run_case("near edges", 8'h35);

        // Random levels
        for (int n = 0; n < 6; n++) begin
            for (int k = 0; k < 8; k++)
                set_level(k, 50.0 + 300.0 * real'($urandom_range(1000)) / 1000.0);
            expected = expected_word();
            run_case($sformatf("random %0d", n), expected);
        end

        // Start while running
        // Pulses during step 3 and close to the end of step 7 must be
        // ignored, and no second run may follow.
        set_pattern(8'hA5);
        runs++;
        pulse_start(90.0, 300.0);
        wait_active("start while running");
        wait_step_clock(3, 40);
        pulse_start(60.0, 700.0);
        wait_step_clock(7, 150);
        pulse_start(60.0, 300.0);
        wait_done("start while running");
        if (word !== 8'hA5)
            fail($sformatf("start while running: word %b", word));
        repeat (40) @(posedge clk);
        if (active !== 1'b0 || done !== 1'b1 || word !== 8'hA5)
            fail("start while running: a second run followed");

        // Start pulse with test_en low
        test_en = 1'b0;
        repeat (4) @(posedge clk);
        pulse_start(50.0, 600.0);
        repeat (10) @(posedge clk);
        #1 expect_all_low("start with test_en low");
        test_en = 1'b1;
        repeat (4) @(posedge clk);

        // test_en dropped with the clock stopped
        // The clock is stopped during the upper strobe of step 4, so every
        // control line is high when test_en falls.
        set_pattern(8'hFF);
        runs++;
        pulse_start(30.0, 300.0);
        wait_active("test_en drop");
        wait_step_clock(4, 144);
        clock_on = 1'b0;
        #3000;
        if (tap !== 8'h10 || thsel !== 1'b1 || strobe !== 1'b1 || active !== 1'b1 || ten !== 1'b1)
            fail("test_en drop: lines not high before the drop");
        test_en = 1'b0;
        #1 expect_all_low("test_en drop, clock stopped");
        #5000 expect_all_low("test_en drop, clock stopped, later");
        clock_on = 1'b1;
        repeat (20) @(posedge clk);
        #1 expect_all_low("test_en low, clock running");
        test_en = 1'b1;
        repeat (4) @(posedge clk);
        set_pattern(8'h3C);
        run_case("after test_en drop", 8'h3C);

        // test_en dropped during the reset phase, clock running
        set_pattern(8'hFF);
        runs++;
        pulse_start(20.0, 300.0);
        wait_active("test_en drop in reset phase");
        wait_step_clock(2, 5);
        #60 if (rst_det !== 1'b1) fail("test_en drop in reset phase: rst_det low before");
        test_en = 1'b0;
        #1 expect_all_low("test_en drop in reset phase");
        repeat (10) @(posedge clk);
        test_en = 1'b1;
        repeat (4) @(posedge clk);
        set_pattern(8'hC3);
        run_case("after test_en drop in reset phase", 8'hC3);

        // Reset in the middle
        set_pattern(8'hFF);
        runs++;
        pulse_start(70.0, 300.0);
        wait_active("reset in the middle");
        wait_step_clock(6, 100);
        #77 rst_n = 1'b0;
        #1 expect_all_low("reset in the middle");
        repeat (6) @(posedge clk);
        #1 expect_all_low("reset held");
        #50 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 expect_all_low("after reset");
        set_pattern(8'h96);
        run_case("after reset", 8'h96);

        // Reset after done
        rst_n = 1'b0;
        #1 expect_all_low("reset after done");
        #300 rst_n = 1'b1;

        repeat (4) @(posedge clk);
        if (test_path.tap_errors != 0)
            fail($sformatf("%0d strobes without one tap or enable", test_path.tap_errors));
        $display("cases run: %0d", runs);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(40 * RUN_CLOCKS * PERIOD_NS);
        fail("watchdog");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
