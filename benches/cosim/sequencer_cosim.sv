`timescale 1ns/1ps

// d_cosim with Icarus passes at most 32 bits a port, so the outputs are split
// in two. Ports map in declaration order and each vector most significant bit
// first, so the deck lists inputs as [TEST_REQ RST_N CLK] and outputs as
// [RST0 .. RST15 TX0 .. TX15 MRST TRACK0 TRACK1 SEL0 SEL1 CS CW TEST_EN FRAME VALID
// COL_HOLD].
// Give the input adc_bridge equal in_low and in_high, because a time point
// inside the unknown band makes Icarus see two rising clock edges.
module sequencer_cosim (
    input  logic [2:0]  in,
    output logic [31:0] pixel,
    output logic [10:0] column
);

    logic [15:0] rst;
    logic [15:0] tx;
    logic        mrst;
    logic [1:0]  track;
    logic [1:0]  sel;
    logic        cs;
    logic        cw;
    logic        test_en;
    logic        frame;
    logic        valid;
    logic        col_hold;

    sequencer dut (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .test_req (in[2]),
        .rst      (rst),
        .tx       (tx),
        .mrst     (mrst),
        .track    (track),
        .sel      (sel),
        .cs       (cs),
        .cw       (cw),
        .test_en  (test_en),
        .frame    (frame),
        .valid    (valid),
        .col_hold (col_hold)
    );

    function automatic logic [15:0] reversed(input logic [15:0] value);
        for (int k = 0; k < 16; k++) reversed[k] = value[15 - k];
    endfunction

    // the reset lines cross their bridge inverted (its levels are swapped in the column), because
    // every output is 0 at the operating point and the pixels must start in reset
    assign pixel = {reversed(~rst), reversed(tx)};
    assign column = {mrst, track[0], track[1], sel[0], sel[1], cs, cw, test_en, frame, valid, col_hold};

endmodule
