// Self-checking testbench of the sequencer around the VGA model and its test path

`timescale 1ns / 1ps

module helvane_seq_tb;

    localparam real PERIOD_NS   = 250.0;
    localparam int  STEP_CLOCKS = 160;
    localparam int  WARM_CLOCKS = 32;
    localparam int  RUN_CLOCKS  = WARM_CLOCKS + 8 * STEP_CLOCKS;
    localparam real LOWER_MVPP  = 113.0;
    localparam real UPPER_MVPP  = 226.0;
    localparam real TONE_HZ     = 1e6;
    localparam real PI          = 3.14159265358979;

    // The model's transient costs about 0.2 ms of CPU for each step, so we take
    // ten steps per clock. The tone then reads 0.12 to 0.14 dB under gain_db()
    // at 1 MHz, where 1 ns steps read 0.01 to 0.03 dB under it.
    localparam real MODEL_STEP_NS = 25.0;

    // A step this close to a window edge can't be judged against gain_db()
    localparam real GUARD_DB = 0.5;

    // The tone moves to the next level this many clocks after the start pulse
    // and every step after it, which falls in the detector reset of each step
    // and on a zero crossing of the tone.
    localparam int TONE_SWITCH_CLOCKS = 40;

    // Normal-mode control voltage on the vctrl pin
    localparam real VCTRL_PIN = 0.95;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n    = 1'b0;
    logic       test_en  = 1'b0;
    logic       start    = 1'b0;
    logic       cmp;
    logic [7:0] tap, word;
    logic       thsel, rst_det, strobe, chop, active, done;
    logic       ten;

    real vin   = 0.0;
    real vctrl = VCTRL_PIN;
    real vbridge;
    real vout;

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
        .chop    (chop),
        .active  (active),
        .word    (word),
        .done    (done)
    );

    vga_model #(.step_ns(MODEL_STEP_NS)) vga (
        .vin   (vin),
        .vctrl (vbridge),
        .vout  (vout)
    );

    test_path_model #(.sample_ns(MODEL_STEP_NS)) path (
        .vout    (vout),
        .vctrl   (vctrl),
        .vbridge (vbridge),
        .tap     (tap),
        .thsel   (thsel),
        .rst_det (rst_det),
        .strobe  (strobe),
        .chop    (chop),
        .ten     (ten),
        .cmp     (cmp)
    );

    // Clock
    // The clock stays at its last level while clock_on is low.
    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
    endtask

    task automatic finish_now();
        $display("failures = %0d", failures);
        $finish;
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Input files
    // Each line must parse, or else the bench stops with a failure.
    real tone_vpp [8];

    task automatic read_tones(input string path_name);
        int    handle, line_number, fields, cut, index;
        string line, keyword, name, equals, number, extra;
        real   value;
        bit    found [8];
        handle = $fopen(path_name, "r");
        if (handle == 0) begin
            fail({"cannot open the tone file ", path_name});
            return;
        end
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            for (cut = 0; cut < line.len() && line[cut] != ";"; cut++) ;
            if (cut < line.len()) line = line.substr(0, cut - 1);
            keyword = "";
            fields = $sscanf(line, "%s %s %s %s %s", keyword, name, equals, number, extra);
            if (fields <= 0 || keyword.len() == 0 || keyword[0] == "*") continue;
            if (fields != 4 || keyword != ".param" || equals != "="
                    || $sscanf(name, "tone%d%s", index, extra) != 1 || index < 0 || index > 7
                    || $sscanf(number, "%f%s", value, extra) != 1 || !(value > 0.0) || found[index]) begin
                fail($sformatf("%s:%0d is not a new tone level", path_name, line_number));
                continue;
            end
            tone_vpp[index] = value;
            found[index] = 1'b1;
        end
        $fclose(handle);
        foreach (found[k]) if (!found[k]) fail($sformatf("no tone%0d in %s", k, path_name));
    endtask

    // The VGA model takes the first number on a line, so a slip such as 1.2x3
    // would pass it. We want exactly a name and a number on every line.
    task automatic check_model_file(input string path_name);
        int    handle, line_number, fields;
        string line, name, number, extra;
        real   value;
        handle = $fopen(path_name, "r");
        if (handle == 0) begin
            fail({"cannot open the model file ", path_name});
            return;
        end
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %s %s", name, number, extra);
            if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (fields != 2 || $sscanf(number, "%f%s", value, extra) != 1)
                fail($sformatf("%s:%0d is not a name and a number", path_name, line_number));
        end
        $fclose(handle);
    endtask

    // Expected word
    // Each bit comes from the gain that the VGA model gives at the step's tap
    // voltage and the tone level, apart from the test path's detectors.
    logic [7:0] expected;

    task automatic plan_word();
        real gain, level, margin;
        for (int k = 0; k < 8; k++) begin
            gain = vga.gain_db(path.tap_v[k], TONE_HZ);
            level = 1e3 * tone_vpp[k] * 10.0 ** (gain / 20.0);
            expected[k] = level > LOWER_MVPP && !(level > UPPER_MVPP);
            margin = magnitude(20.0 * $log10(level / LOWER_MVPP));
            if (magnitude(20.0 * $log10(level / UPPER_MVPP)) < margin)
                margin = magnitude(20.0 * $log10(level / UPPER_MVPP));
            $display("step %0d: tap %.5f V, gain %.3f dB, %.1f mVpp, bit %b, %.2f dB from the nearer edge",
                     k, path.tap_v[k], gain, level, expected[k], margin);
            if (!(margin >= GUARD_DB))
                fail($sformatf("step %0d sits %.2f dB from a window edge", k, margin));
        end
    endtask

    // Tester
    // It knows the schedule from its own start pulse only.
    real tone_start_ns = 0.0;
    bit  tone_on       = 1'b0;

    function automatic real tone_value(input real since_ns);
        int clocks, level;
        clocks = int'($floor(since_ns / PERIOD_NS));
        level = (clocks < TONE_SWITCH_CLOCKS) ? 0 : (clocks - TONE_SWITCH_CLOCKS) / STEP_CLOCKS;
        if (level > 7) return 0.0;
        return 0.5 * tone_vpp[level] * $sin(2.0 * PI * TONE_HZ * since_ns * 1e-9);
    endfunction

    initial begin
        #(MODEL_STEP_NS / 2.0);
        forever begin
            vin = tone_on ? tone_value($realtime - tone_start_ns) : 0.0;
            #(MODEL_STEP_NS);
        end
    end

    // Step protocol monitor
    // The bridge gates must carry the step's tap while the test path is
    // enabled, and the vctrl pin otherwise.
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
            if (chop !== (offset[0] == 1'b0 && (offset >= 64 && offset <= 79 || offset >= 128 && offset <= 143)))
                fail($sformatf("chop %b at clock %0d", chop, offset));
            if (done !== 1'b0)
                fail("done while active");
            if (ten === 1'b1 && step_seen < 8 && magnitude(vbridge - path.tap_v[step_seen]) > 1e-9)
                fail($sformatf("bridge at %.5f V in step %0d", vbridge, step_seen));
        end else begin
            if (rst_det !== 1'b0 || thsel !== 1'b0 || strobe !== 1'b0 || chop !== 1'b0)
                fail("control line high while idle");
            if (was_active && done === 1'b1 && active_clocks != RUN_CLOCKS)
                fail($sformatf("run took %0d clocks", active_clocks));
            if (vbridge != vctrl)
                fail($sformatf("bridge at %.5f V while idle", vbridge));
        end
        was_active = (active === 1'b1);
    end

    // Stimulus helpers
    task automatic pulse_start(input real phase_ns, input real width_ns);
        @(posedge clk);
        #(phase_ns) start = 1'b1;
        #(width_ns) start = 1'b0;
    endtask

    // A run's start pulse also starts the tester's schedule
    task automatic start_run(input real phase_ns, input real width_ns);
        @(posedge clk);
        #(phase_ns);
        start = 1'b1;
        tone_start_ns = $realtime;
        tone_on = 1'b1;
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

    task automatic run_case(input string name);
        runs++;
        start_run(40.0 + 7.0 * runs, 300.0);
        wait_active(name);
        wait_done(name);
        if (word !== expected)
            fail($sformatf("%s: word %b, expected %b", name, word, expected));
        repeat (4) @(posedge clk);
    endtask

    task automatic expect_all_low(input string name);
        if ({tap, thsel, rst_det, strobe, chop, active, ten, word, done, cmp} !== '0)
            fail($sformatf("%s: tap %b thsel %b rst_det %b strobe %b chop %b active %b word %b done %b cmp %b",
                           name, tap, thsel, rst_det, strobe, chop, active, word, done, cmp));
        if (vbridge != vctrl)
            fail($sformatf("%s: bridge at %.5f V, vctrl at %.5f V", name, vbridge, vctrl));
    endtask

    task automatic wait_step_clock(input int step, input int clock);
        while (!(active === 1'b1 && offset == clock && step_seen == step)) begin
            @(negedge clk);
            #1;
        end
    endtask

    // Cases
    initial begin
        string file_name, sequences;
        logic [7:0] die_word;

        if (!$value$plusargs("tones=%s", file_name)) begin
            fail("no +tones=FILE");
            finish_now();
        end
        read_tones(file_name);
        if (!$value$plusargs("vga_params=%s", file_name)) fail("no +vga_params=FILE");
        else check_model_file(file_name);
        if (!$value$plusargs("die_word=%h", die_word)) fail("no +die_word=HEX");
        if (!$value$plusargs("sequences=%s", sequences) || !(sequences == "all" || sequences == "word"))
            fail("no +sequences=all or +sequences=word");
        if (failures > 0) finish_now();

        wait (path.ready);
        plan_word();
        if (expected !== die_word)
            fail($sformatf("the model gives word %b where the die is built for %b", expected, die_word));
        if (failures > 0) finish_now();

        #1000 rst_n = 1'b1;
        #500  test_en = 1'b1;
        repeat (4) @(posedge clk);

        if (sequences == "word") begin
            run_case("die");
        end else begin
            run_case("nominal");

            // Start while running
            // Pulses during step 3 and close to the end of step 7 must be
            // ignored, and no second run may follow.
            runs++;
            start_run(90.0, 300.0);
            wait_active("start while running");
            wait_step_clock(3, 40);
            pulse_start(60.0, 700.0);
            wait_step_clock(7, 150);
            pulse_start(60.0, 300.0);
            wait_done("start while running");
            if (word !== expected)
                fail($sformatf("start while running: word %b", word));
            repeat (40) @(posedge clk);
            if (active !== 1'b0 || done !== 1'b1 || word !== expected)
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
            runs++;
            start_run(30.0, 300.0);
            wait_active("test_en drop");
            wait_step_clock(4, 144);
            clock_on = 1'b0;
            #3000;
            if (tap !== 8'h10 || thsel !== 1'b1 || strobe !== 1'b1 || active !== 1'b1 || ten !== 1'b1)
                fail("test_en drop: lines not high before the drop");
            test_en = 1'b0;
            tone_on = 1'b0;
            #1 expect_all_low("test_en drop, clock stopped");
            #5000 expect_all_low("test_en drop, clock stopped, later");
            clock_on = 1'b1;
            repeat (20) @(posedge clk);
            #1 expect_all_low("test_en low, clock running");
            test_en = 1'b1;
            repeat (4) @(posedge clk);
            run_case("after test_en drop");

            // test_en dropped during the reset phase, clock running
            runs++;
            start_run(20.0, 300.0);
            wait_active("test_en drop in reset phase");
            wait_step_clock(2, 5);
            #60 if (rst_det !== 1'b1) fail("test_en drop in reset phase: rst_det low before");
            test_en = 1'b0;
            tone_on = 1'b0;
            #1 expect_all_low("test_en drop in reset phase");
            repeat (10) @(posedge clk);
            test_en = 1'b1;
            repeat (4) @(posedge clk);
            run_case("after test_en drop in reset phase");

            // Reset in the middle
            runs++;
            start_run(70.0, 300.0);
            wait_active("reset in the middle");
            wait_step_clock(6, 100);
            #77 rst_n = 1'b0;
            tone_on = 1'b0;
            #1 expect_all_low("reset in the middle");
            repeat (6) @(posedge clk);
            #1 expect_all_low("reset held");
            #50 rst_n = 1'b1;
            repeat (4) @(posedge clk);
            #1 expect_all_low("after reset");
            run_case("after reset");
        end

        // Reset after done
        rst_n = 1'b0;
        #1 expect_all_low("reset after done");
        #300 rst_n = 1'b1;

        repeat (4) @(posedge clk);
        if (path.strobe_errors != 0)
            fail($sformatf("%0d strobes without one tap, with rst_det or without enable", path.strobe_errors));
        $display("cases run: %0d", runs);
        finish_now();
    end

    // Watchdog, at about twice the longest sequence
    initial begin
        #(16 * RUN_CLOCKS * PERIOD_NS);
        fail("watchdog");
        finish_now();
    end

endmodule
