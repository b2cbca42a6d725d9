`timescale 1ns/1ps

module sequencer #(
    parameter int unsigned VOID_FRAMES = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_req,
    output logic [15:0] rst,
    output logic [15:0] tx,
    output logic        mrst,
    output logic [1:0]  track,
    output logic [1:0]  sel,
    output logic        cs,
    output logic        cw,
    output logic        test_en,
    output logic        frame,
    output logic        valid,
    output logic        col_hold
);

    localparam int unsigned FRAME = 40;
    localparam int unsigned START = 20;
    localparam int unsigned TEST_CLOCK = 20;
    localparam int unsigned WINDOW = 10;
    localparam int unsigned FIRST_READ = 3;
    localparam int unsigned HOLD_RELEASE = 1;

    if (VOID_FRAMES > 3) begin : void_frames_range
        $error("VOID_FRAMES must be 0 to 3");
    end

    // the hold must open after CW rises and before the first transfer, in phase B of clock 2
    if (HOLD_RELEASE < 1 || HOLD_RELEASE > 2) begin : hold_release_range
        $error("HOLD_RELEASE must be 1 or 2");
    end

    // reset: asserted at once, released on a rising edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // frame counter
    logic [5:0] count;
    logic [5:0] count_next;

    assign count_next = (count == FRAME - 1) ? '0 : count + 6'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) count <= 6'(START);
        else          count <= count_next;
    end

    // wanted levels in each phase of clock c
    function automatic logic in_range(input logic [5:0] c, input int unsigned first, input int unsigned last);
        return c >= first && c <= last;
    endfunction

    // clocks since read k's reset release, modulo the frame; kept to 7 bits, because a 32-bit
    // modulo in each of the 48 uses made synthesis take minutes
    function automatic logic [5:0] since_release(input logic [5:0] c, input int unsigned k);
        logic [6:0] shifted;
        shifted = 7'(c) + 7'(FRAME + 8 - k);
        if (shifted >= 7'(2 * FRAME)) shifted = shifted - 7'(2 * FRAME);
        else if (shifted >= 7'(FRAME)) shifted = shifted - 7'(FRAME);
        return shifted[5:0];
    endfunction

    function automatic logic [15:0] rst_a(input logic [5:0] c);
        for (int k = 0; k < 16; k++) begin
            rst_a[k] = !(since_release(c, k) >= 1 && since_release(c, k) <= WINDOW);
        end
    endfunction

    function automatic logic [15:0] rst_b(input logic [5:0] c);
        for (int k = 0; k < 16; k++) begin
            rst_b[k] = since_release(c, k) > WINDOW;
        end
    endfunction

    function automatic logic [15:0] tx_b(input logic [5:0] c);
        for (int k = 0; k < 16; k++) begin
            tx_b[k] = c == k + 2;
        end
    endfunction

    // track is asserted for the whole clock of its read, joining the hold to MOUT while the master
    // resets in phase A. A hold that still carried the read before last set reads 0 and 1 several
    // mV off.
    function automatic logic [1:0] track_whole(input logic [5:0] c);
        return in_range(c, 2, 17) ? (c[0] ? 2'b10 : 2'b01) : 2'b00;
    endfunction

    // sel and cs start in clock 2 on hold 1, which still has read 15 of the last frame, so read 0
    // reaches the bus by a swap of holds with cs closed, as every other read does
    function automatic logic [1:0] sel_whole(input logic [5:0] c);
        return in_range(c, 2, 18) ? (c[0] ? 2'b01 : 2'b10) : 2'b00;
    endfunction

    // outputs that change on both edges are the xor of a rising-edge and a falling-edge flop
    localparam int unsigned BOTH = 16 + 16 + 1 + 2;

    logic [BOTH-1:0] want_a;
    logic [BOTH-1:0] want_b;
    logic [BOTH-1:0] rise_half;
    logic [BOTH-1:0] fall_half;
    logic [BOTH-1:0] both;

    // mrst is released only while a read transfers, so the master sleeps and wakes in reset with
    // COL held at VCOL and has settled from its sleep by the first transfer
    assign want_a = {rst_a(count_next), 16'b0, 1'b1, track_whole(count_next)};
    assign want_b = {rst_b(count), tx_b(count), !in_range(count, 2, 17), track_whole(count)};

    // each flop reads the other one, which is steady at its own edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) rise_half <= {16'hffff, 16'h0000, 1'b1, 2'b00};
        else          rise_half <= want_a ^ fall_half;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) fall_half <= '0;
        else          fall_half <= want_b ^ rise_half;
    end

    assign both = rise_half ^ fall_half;
    assign {rst, tx, mrst, track} = both;

    // outputs that change on rising edges only
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cw  <= 1'b0;
            cs  <= 1'b0;
            sel <= 2'b00;
        end else begin
            cw  <= in_range(count_next, 0, 18);
            cs  <= in_range(count_next, 2, 18);
            sel <= sel_whole(count_next);
        end
    end

    // col_hold keeps COL at VCOL while the master's currents are cut. Once the master is awake its
    // reset loop alone sets COL, and a hold left on would make the amplifier fight the switch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) col_hold <= 1'b1;
        else          col_hold <= !in_range(count_next, HOLD_RELEASE, 18);
    end

    // test request, synchronised and taken once a frame
    logic [1:0] test_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= 2'b00;
            test_en   <= 1'b0;
        end else begin
            test_sync <= {test_sync[0], test_req};
            if (count_next == TEST_CLOCK) test_en <= test_sync[1];
        end
    end

    // frame marker and valid flag, both set at the edge that starts the first read
    logic [1:0] void_left;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame     <= 1'b0;
            valid     <= 1'b0;
            void_left <= 2'(VOID_FRAMES);
        end else begin
            frame <= count_next == FIRST_READ;
            if (count_next == FIRST_READ) begin
                valid <= void_left == 2'd0;
                if (void_left != 2'd0) void_left <= void_left - 2'd1;
            end
            if (count_next == TEST_CLOCK && test_sync[1] != test_en) void_left <= 2'(VOID_FRAMES);
        end
    end

endmodule
