// Test-mode sequencer of the Helvane VGA. A start pulse from the tester turns
// the test path on for 32 warm-up clocks with tap0 selected and the detectors
// in reset, then runs eight gain steps of 160 clocks, tap0 first. Each step
// resets the detectors, lets them acquire, then strobes the comparator against
// the lower and the upper threshold, with chop swapping the reference detector's
// inputs at every clock ahead of each strobe. A step passes when the tone is
// above the lower threshold and below the upper one, and the eight bits are
// held in word once done is set. Dropping test_en or rst_n clears every flop at once, with
// or without a clock.

`timescale 1ns / 1ps

module helvane_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic       cmp,
    output logic [7:0] tap,
    output logic       thsel,
    output logic       rst_det,
    output logic       strobe,
    output logic       chop,
    output logic       active,
    output logic [7:0] word,
    output logic       done
);

    // Step timing in clocks from the step start
    localparam int STEP_COUNT   = 8;
    localparam int STEP_CLOCKS  = 160;
    localparam int RESET_LAST   = 15;
    localparam int STROBE_LOWER = 80;
    localparam int UPPER_FIRST  = 81;
    localparam int STROBE_UPPER = 144;
    localparam int STEP_LAST    = STEP_CLOCKS - 1;

    // chop swaps the reference detector's inputs at every clock through the
    // last CHOP_CLOCKS before each strobe, and rests low on the strobe clock.
    // The hold node and the comparator forget within about 1 us, so swaps
    // earlier in the step would add switching and nothing else.
    localparam int CHOP_CLOCKS  = 16;

    // The comparator's bias and offset storage take several microseconds to
    // settle once the test path is enabled, and step 0 misjudged under mismatch
    // when its reset began with the enable.
    localparam int WARM_CLOCKS  = 32;

    logic       reset_n;
    logic       start_meta, start_sync, start_last;
    logic       start_rise;
    logic [2:0] step, step_next;
    logic [7:0] count, count_next;
    logic       running_next;
    logic       warm, warm_next;
    logic       lower;

    // Test enable acts as a second asynchronous reset
    assign reset_n = rst_n & test_en;

    // Start synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_rise = start_sync & ~start_last;

    // Step and clock counters
    always_comb begin
        running_next = active;
        warm_next    = warm;
        step_next    = step;
        count_next   = count;
        if (!active) begin
            if (start_rise) begin
                running_next = 1'b1;
                warm_next    = 1'b1;
                step_next    = '0;
                count_next   = '0;
            end
        end else if (warm) begin
            if (count == 8'(WARM_CLOCKS - 1)) begin
                warm_next  = 1'b0;
                count_next = '0;
            end else begin
                count_next = count + 8'd1;
            end
        end else if (count == 8'(STEP_LAST)) begin
            count_next = '0;
            if (step == 3'(STEP_COUNT - 1))
                running_next = 1'b0;
            else
                step_next = step + 3'd1;
        end else begin
            count_next = count + 8'd1;
        end
    end

    // Outputs are registered from the next count so that the analog lines
    // never see a decoder glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active  <= 1'b0;
            warm    <= 1'b0;
            step    <= '0;
            count   <= '0;
            tap     <= '0;
            rst_det <= 1'b0;
            thsel   <= 1'b0;
            strobe  <= 1'b0;
            chop    <= 1'b0;
        end else begin
            active  <= running_next;
            warm    <= warm_next;
            step    <= step_next;
            count   <= count_next;
            tap     <= running_next ? 8'(1 << step_next) : 8'd0;
            rst_det <= running_next && (warm_next || count_next <= 8'(RESET_LAST));
            thsel   <= running_next && !warm_next && count_next >= 8'(UPPER_FIRST)
                                    && count_next <= 8'(STROBE_UPPER);
            strobe  <= running_next && !warm_next && (count_next == 8'(STROBE_LOWER)
                                                   || count_next == 8'(STROBE_UPPER));
            chop    <= running_next && !warm_next && !count_next[0]
                       && (count_next >= 8'(STROBE_LOWER - CHOP_CLOCKS) && count_next < 8'(STROBE_LOWER)
                        || count_next >= 8'(STROBE_UPPER - CHOP_CLOCKS) && count_next < 8'(STROBE_UPPER));
        end
    end

    // Decisions
    // cmp is taken at the edge that ends each strobe clock, one clock after
    // the comparator latched.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lower <= 1'b0;
            word  <= '0;
            done  <= 1'b0;
        end else if (!active) begin
            if (start_rise) begin
                word <= '0;
                done <= 1'b0;
            end
        end else if (!warm) begin
            if (count == 8'(STROBE_LOWER))
                lower <= cmp;
            if (count == 8'(STROBE_UPPER))
                word[step] <= lower & ~cmp;
            if (count == 8'(STEP_LAST) && step == 3'(STEP_COUNT - 1))
                done <= 1'b1;
        end
    end

endmodule
