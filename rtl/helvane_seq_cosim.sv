// Sequencer wrapped for ngspice d_cosim under Icarus

`timescale 1ns / 1ps

// d_cosim maps the nodes of a vector MSB first, so the node lists in a deck
// read in the same order as the concatenations below.
module helvane_seq_cosim (
    input  logic [4:0]  inputs,   // {rst_n, test_en, start, cmp, clk}
    output logic [21:0] outputs   // {done, active, rst_det, thsel, strobe, chop, tap[7:0], word[7:0]}
);

    logic       clk, rst_n, test_en, start, cmp;
    logic [7:0] tap, word;
    logic       thsel, rst_det, strobe, chop, active, done;

    assign {rst_n, test_en, start, cmp, clk} = inputs;
    assign outputs = {done, active, rst_det, thsel, strobe, chop, tap, word};

    helvane_seq sequencer (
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

endmodule
