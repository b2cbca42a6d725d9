`timescale 1ns/1ps

module sequencer_tb;

    localparam int PERIOD = 200;
    localparam int FRAME = 40;
    localparam int LEAD_MIN = 20;
    localparam int LEAD_MAX = 23;
    localparam int CLOCKS = LEAD_MAX + 3 * FRAME + 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        test_req = 1'b0;
    logic [15:0] rst;
    logic [15:0] tx;
    logic        mrst;
    logic [1:0]  track;
    logic [1:0]  sel;
    logic        cs;
    logic        cw;
    logic        test_en;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // bit order: rst[15:0], tx[15:0], mrst, track[1:0], sel[1:0], cs, cw, test_en
    typedef logic [39:0] outputs_t;
    localparam int RST = 24;
    localparam int TX = 8;
    localparam int RISING_ONLY = 5;

    outputs_t observed;
    assign observed = {rst, tx, mrst, track, sel, cs, cw, test_en};

    int failures = 0;
    int unknown_outputs = 0;
    bit in_reset_window = 1'b1;

    task automatic fail(input string message);
        if (failures < 20) $display("FAIL at %0t: %s", $time, message);
        failures++;
    endtask

    // expected levels in half-clock h (2 c + phase, phase 1 = clk low)
    function automatic outputs_t expected(input int c, input bit phase_b, input bit test);
        logic [15:0] r;
        logic [15:0] t;
        logic [1:0]  tr;
        logic [1:0]  se;
        int h;
        h = 2 * c + phase_b;
        for (int k = 0; k < 16; k++) begin
            int release_h;
            release_h = 2 * ((k - 8 + FRAME) % FRAME) + 1;
            t[k] = phase_b && c == 2 + k;
            r[k] = ((h - release_h + 2 * FRAME) % (2 * FRAME)) >= 21;
        end
        for (int j = 0; j < 2; j++) begin
            tr[j] = phase_b && c >= 2 && c <= 17 && (c - 2) % 2 == j;
            se[j] = c >= 3 && c <= 18 && (c - 3) % 2 == j;
        end
        return {r, t, !phase_b && c >= 2 && c <= 17, tr, se, c >= 3 && c <= 18, c >= 1 && c <= 18, test};
    endfunction

    function automatic outputs_t reset_state();
        return {16'hffff, 24'h0};
    endfunction

    // no unknown level and no change away from the right edge
    int edge_origin = PERIOD / 2;
    time last_change [40];

    task automatic check_known();
        if ($isunknown(observed)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN at %0t: %b", $time, observed);
        end
    endtask

    always @(observed) if ($time > 0) check_known();

    always @(clk) begin
        #1;
        check_known();
    end

    for (genvar b = 0; b < 40; b++) begin : watch
        initial last_change[b] = -1;
        always @(observed[b]) begin
            if ($time > 0 && !in_reset_window) begin
                if (last_change[b] == $time) fail($sformatf("output bit %0d glitches", b));
                if (($time - edge_origin) % (PERIOD / 2) != 0)
                    fail($sformatf("output bit %0d moves between clock edges", b));
                if (b < RISING_ONLY && ($time - edge_origin) % PERIOD != 0)
                    fail($sformatf("output bit %0d moves on a falling edge", b));
            end
            last_change[b] = $time;
        end
    end

    // one reset, then the frames after it
    outputs_t samples [2 * CLOCKS];
    bit       requests [CLOCKS];

    task automatic check_reset(input int clocks, input int release_offset);
        rst_n = 1'b0;
        in_reset_window = 1'b1;
        #1;
        if (observed !== reset_state()) fail("outputs not at their reset levels at once");
        repeat (clocks) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (observed !== reset_state()) fail("outputs move during reset");
        end
        #(release_offset);
        rst_n = 1'b1;
    endtask

    task automatic record(input int first_flip, input int second_flip, input int third_flip);
        @(posedge clk);
        in_reset_window = 1'b0;
        for (int i = 0; i < CLOCKS; i++) begin
            if (i == first_flip || i == second_flip || i == third_flip) test_req = !test_req;
            requests[i] = test_req;
            #(PERIOD / 4);
            samples[2 * i] = observed;
            #(PERIOD / 2);
            samples[2 * i + 1] = observed;
            @(posedge clk);
        end
    endtask

    task automatic judge();
        int anchor;
        int lead;
        bit test;
        int reported;
        anchor = -1;
        for (int i = 0; i < CLOCKS && anchor < 0; i++)
            if (samples[2 * i][1] === 1'b1) anchor = i - 1;
        if (anchor < 0) begin
            fail("cw never rises");
            return;
        end
        lead = anchor;
        if (lead < LEAD_MIN || lead > LEAD_MAX)
            fail($sformatf("first frame starts %0d clocks after reset, not %0d to %0d", lead, LEAD_MIN, LEAD_MAX));

        test = 1'b0;
        reported = 0;
        for (int i = 0; i < CLOCKS; i++) begin
            int c;
            c = ((i - anchor) % FRAME + FRAME) % FRAME;
            if (i >= anchor && c == 20) begin
                if (requests[i] != requests[i - 3]) fail("bench changed test_req too close to clock 20");
                test = requests[i];
            end
            for (int phase = 0; phase < 2; phase++) begin
                outputs_t want;
                want = (i < anchor - FRAME + 20) ? reset_state() : expected(c, phase, test);
                if (samples[2 * i + phase] !== want) begin
                    failures++;
                    if (reported < 10)
                        $display("FAIL clock %0d (%0d after reset) phase %s: got %b want %b",
                                 c, i, phase ? "B" : "A", samples[2 * i + phase], want);
                    reported++;
                end
            end
            if (i > 0 && samples[2 * i][0] !== samples[2 * i - 1][0] && (c < 18 || c > 31))
                fail($sformatf("test_en moves in clock %0d", c));
        end
        check_windows(anchor);
    endtask

    // every transfer ends exactly ten clocks after its reset release
    task automatic check_windows(input int anchor);
        for (int k = 0; k < 16; k++) begin
            int released;
            int transfers;
            released = -1;
            transfers = 0;
            for (int h = 1; h < 2 * CLOCKS; h++) begin
                if (samples[h - 1][RST + k] && !samples[h][RST + k]) released = h;
                if (!samples[h - 1][TX + k] && samples[h][TX + k]) begin
                    transfers++;
                    if (released < 0) fail($sformatf("read %0d transfers without a reset release", k));
                    else if (h - released != 2 * 10) fail($sformatf("read %0d integrates %0d half clocks", k, h - released));
                    if (samples[h][RST + k]) fail($sformatf("read %0d transfers while in reset", k));
                    released = -1;
                end
            end
            if (transfers < 3) fail($sformatf("read %0d transferred %0d times in three frames", k, transfers));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        check_reset(3, 37);
        record(10, 60, 95);
        judge();

        // second reset in the middle of a frame, away from any edge
        #(PERIOD * 7 + 23);
        check_reset(2, 141);
        record(5, 70, 100);
        judge();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
