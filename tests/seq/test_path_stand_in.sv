// Testbench stand-in for the test path, with one output level for each step

`timescale 1ns / 1ps

module test_path_stand_in #(
    parameter real LOWER_MVPP   = 113.0,
    parameter real UPPER_MVPP   = 226.0,
    parameter real DECISION_NS  = 30.0,
    parameter real RELEASE_NS   = 2.0
) (
    input  logic [7:0] tap,
    input  logic       thsel,
    input  logic       strobe,
    input  logic       ten,
    output logic       cmp
);

    real  level_mvpp [8];
    logic decision;
    int   tap_errors;

    initial begin
        foreach (level_mvpp[k]) level_mvpp[k] = 160.0;
        cmp        = 1'b0;
        decision   = 1'b0;
        tap_errors = 0;
    end

    function automatic int selected_step(input logic [7:0] lines);
        for (int k = 0; k < 8; k++)
            if (lines == 8'(1 << k)) return k;
        return -1;
    endfunction

    // Latch at the strobe edge
    // Outside the latched window cmp shows the opposite decision, so a
    // sequencer that samples on the wrong edge reads a wrong bit.
    always @(posedge strobe) begin
        int step;
        step = selected_step(tap);
        if (step < 0 || !ten) begin
            tap_errors++;
            decision = 1'b0;
        end else begin
            decision = level_mvpp[step] > (thsel ? UPPER_MVPP : LOWER_MVPP);
        end
        cmp <= ~decision;
        cmp <= #(DECISION_NS) decision;
    end

    always @(negedge strobe)
        cmp <= #(RELEASE_NS) ~decision;

endmodule
