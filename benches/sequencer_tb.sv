`timescale 1ns/1ps

module sequencer_case #(
    parameter int VOID_FRAMES = 1
);

    localparam int PERIOD = 200;
    localparam int FRAME = 40;
    localparam int FIRST_READ = 3;
    localparam int TEST_CLOCK = 20;
    localparam int HOLD_RELEASE = 1;
    localparam int LEAD_MIN = 20;
    localparam int LEAD_MAX = 23;
    localparam int CLOCKS = LEAD_MAX + 3 * FRAME + 2;

    // request sweep: one pulse every four frames and a clock, so the rising clock steps through the frame
    localparam int SWEEP_PULSES = FRAME;
    localparam int SWEEP_SPACING = 4 * FRAME + 1;
    localparam int SWEEP_CLOCKS = 5 + SWEEP_PULSES * SWEEP_SPACING + 2 * FRAME;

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
    logic        frame;
    logic        valid;
    logic        col_hold;

    sequencer #(.VOID_FRAMES(VOID_FRAMES)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // bit order: rst[15:0], tx[15:0], mrst, track[1:0], sel[1:0], cs, cw, test_en, frame, valid, col_hold
    typedef logic [42:0] outputs_t;
    localparam int RST = 27;
    localparam int TX = 11;
    localparam int MRST_BIT = 10;
    localparam int TRACK = 8;
    localparam int SEL = 6;
    localparam int CW_BIT = 4;
    localparam int TEST_EN_BIT = 3;
    localparam int VALID_BIT = 1;
    localparam int COL_HOLD_BIT = 0;
    localparam int RISING_ONLY = 8;

    outputs_t observed;
    assign observed = {rst, tx, mrst, track, sel, cs, cw, test_en, frame, valid, col_hold};

    int failures = 0;
    int unknown_outputs = 0;
    int events_checked = 0;
    bit done = 1'b0;
    bit in_reset_window = 1'b1;

    task automatic fail(input string message);
        if (failures < 20) $display("FAIL (VOID_FRAMES %0d) at %0t: %s", VOID_FRAMES, $time, message);
        failures++;
    endtask

    // expected levels in half-clock h (2 c + phase, phase 1 = clk low)
    function automatic outputs_t expected(input int c, input bit phase_b, input bit test, input bit valid_now);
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
            tr[j] = c >= 2 && c <= 17 && (c - 2) % 2 == j;
            se[j] = c >= 2 && c <= 18 && (c + 1) % 2 == j;
        end
        return {r, t, !(phase_b && c >= 2 && c <= 17), tr, se, c >= 2 && c <= 18, c <= 18, test,
                c == FIRST_READ, valid_now, c < HOLD_RELEASE || c > 18};
    endfunction

    function automatic outputs_t reset_state();
        return {16'hffff, 16'h0, 1'b1, 9'h0, 1'b1};
    endfunction

    // no unknown level and no change away from the right edge
    int edge_origin = PERIOD / 2;
    time last_change [$bits(outputs_t)];

    task automatic check_known();
        if ($isunknown(observed)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN (VOID_FRAMES %0d) at %0t: %b", VOID_FRAMES, $time, observed);
        end
    endtask

    always @(observed) if ($time > 0) check_known();

    always @(clk) begin
        #1;
        check_known();
    end

    for (genvar b = 0; b < $bits(outputs_t); b++) begin : watch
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
    outputs_t samples [2 * SWEEP_CLOCKS];
    bit       requests [SWEEP_CLOCKS];
    int       recorded;
    int       flips [$];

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

    // test_req flips an eighth of a clock into each half-clock listed in flips (2 clock + phase), away
    // from both edges, and requests holds its level at the end of each clock
    task automatic record(input int clocks);
        int next;
        next = 0;
        recorded = clocks;
        @(posedge clk);
        in_reset_window = 1'b0;
        for (int i = 0; i < clocks; i++) begin
            for (int phase = 0; phase < 2; phase++) begin
                #(PERIOD / 8);
                if (next < flips.size() && flips[next] == 2 * i + phase) begin
                    test_req = !test_req;
                    next++;
                end
                #(PERIOD / 8);
                samples[2 * i + phase] = observed;
                if (phase == 0) #(PERIOD / 4);
            end
            requests[i] = test_req;
            @(posedge clk);
        end
    endtask

    // near: the run changes test_req in clocks 18 and 19 too, where the synchroniser may take it at
    // this clock 20 or the next one
    task automatic judge(input bit near);
        int anchor;
        int lead;
        bit test;
        bit valid_now;
        int frames_since_event;
        int void_run;
        bit event_open;
        int reported;
        anchor = -1;
        for (int i = 0; i < recorded && anchor < 0; i++)
            if (samples[2 * i][CW_BIT] === 1'b1) anchor = i;
        if (anchor < 0) begin
            fail("cw never rises");
            return;
        end
        lead = anchor;
        if (lead < LEAD_MIN || lead > LEAD_MAX)
            fail($sformatf("first frame starts %0d clocks after reset, not %0d to %0d", lead, LEAD_MIN, LEAD_MAX));

        test = 1'b0;
        valid_now = 1'b0;
        frames_since_event = 0;
        void_run = 0;
        event_open = 1'b1;
        reported = 0;
        for (int i = 0; i < recorded; i++) begin
            int c;
            bit transfer;
            c = ((i - anchor) % FRAME + FRAME) % FRAME;

            // test_en takes the request as it stood at the end of clock 17
            if (i >= anchor && c == TEST_CLOCK) begin
                bit previous;
                previous = test;
                if (requests[i - 3] == requests[i - 1] && requests[i - 2] == requests[i - 1]) begin
                    test = requests[i - 1];
                end else begin
                    if (!near) fail("bench changed test_req too close to clock 20");
                    if (samples[2 * i][TEST_EN_BIT] === 1'b0 || samples[2 * i][TEST_EN_BIT] === 1'b1)
                        test = samples[2 * i][TEST_EN_BIT];
                end
                if (test != previous) begin
                    frames_since_event = 0;
                    void_run = 0;
                    event_open = 1'b1;
                end
            end

            // valid stays low for the first VOID_FRAMES bus frames after reset or a test_en change
            if (i >= anchor && c == FIRST_READ) begin
                frames_since_event++;
                valid_now = frames_since_event > VOID_FRAMES;
                if (event_open) begin
                    if (samples[2 * i][VALID_BIT] === 1'b1) begin
                        if (void_run != VOID_FRAMES)
                            fail($sformatf("valid low for %0d bus frames after reset or test_en change, up to clock %0d after reset",
                                           void_run, i));
                        event_open = 1'b0;
                        events_checked++;
                    end else begin
                        void_run++;
                    end
                end
            end

            // COL is held whenever the master sleeps and released in any clock with a transfer
            transfer = samples[2 * i][TX +: 16] !== '0 || samples[2 * i + 1][TX +: 16] !== '0;
            for (int phase = 0; phase < 2; phase++) begin
                outputs_t want;
                if (samples[2 * i + phase][MRST_BIT] !== 1'b0 && samples[2 * i + phase][TX +: 16] !== '0)
                    fail($sformatf("mrst high with tx in clock %0d phase %s", c, phase ? "B" : "A"));
                if (samples[2 * i + phase][CW_BIT] !== 1'b1 && samples[2 * i + phase][COL_HOLD_BIT] !== 1'b1)
                    fail($sformatf("col_hold low with cw low in clock %0d phase %s", c, phase ? "B" : "A"));
                if (transfer && samples[2 * i + phase][COL_HOLD_BIT] !== 1'b0)
                    fail($sformatf("col_hold high in clock %0d phase %s, which has a transfer", c,
                                   phase ? "B" : "A"));
                for (int j = 0; j < 2; j++)
                    if (samples[2 * i + phase][TRACK + j] !== 1'b0 && samples[2 * i + phase][SEL + j] !== 1'b0)
                        fail($sformatf("track[%0d] and sel[%0d] high together in clock %0d phase %s", j, j, c,
                                       phase ? "B" : "A"));
                want = (i < anchor - FRAME + 20) ? reset_state() : expected(c, phase, test, valid_now);
                if (samples[2 * i + phase] !== want) begin
                    failures++;
                    if (reported < 10)
                        $display("FAIL (VOID_FRAMES %0d) clock %0d (%0d after reset) phase %s: got %b want %b",
                                 VOID_FRAMES, c, i, phase ? "B" : "A", samples[2 * i + phase], want);
                    reported++;
                end
            end
            if (i > 0 && samples[2 * i][TEST_EN_BIT] !== samples[2 * i - 1][TEST_EN_BIT] && c != TEST_CLOCK)
                fail($sformatf("test_en moves in clock %0d", c));
            if (i > 0 && samples[2 * i][VALID_BIT] !== samples[2 * i - 1][VALID_BIT] && c != FIRST_READ)
                fail($sformatf("valid moves in clock %0d", c));
        end
        check_windows(anchor);
        if (near) check_sweep(anchor);
    endtask

    // every transfer ends exactly ten clocks after its reset release
    task automatic check_windows(input int anchor);
        for (int k = 0; k < 16; k++) begin
            int released;
            int transfers;
            released = -1;
            transfers = 0;
            for (int h = 1; h < 2 * recorded; h++) begin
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

    // the sweep must have raised and dropped test_req in every clock of the frame, and test_en
    // must have followed every pulse
    task automatic check_sweep(input int anchor);
        bit rose [FRAME];
        bit fell [FRAME];
        int pulses;
        int taken;
        pulses = 0;
        taken = 0;
        for (int i = 1; i < recorded; i++) begin
            int c;
            c = ((i - anchor) % FRAME + FRAME) % FRAME;
            if (!requests[i - 1] && requests[i]) begin
                rose[c] = 1'b1;
                pulses++;
            end
            if (requests[i - 1] && !requests[i]) fell[c] = 1'b1;
            if (samples[2 * i][TEST_EN_BIT] === 1'b1 && samples[2 * i - 1][TEST_EN_BIT] === 1'b0) taken++;
        end
        for (int c = 0; c < FRAME; c++) begin
            if (!rose[c]) fail($sformatf("sweep never raised test_req in clock %0d", c));
            if (!fell[c]) fail($sformatf("sweep never dropped test_req in clock %0d", c));
        end
        if (taken != pulses) fail($sformatf("test_en rose %0d times for %0d request pulses", taken, pulses));
    endtask

    initial begin
        check_reset(3, 37);
        flips = '{2 * 10, 2 * 60, 2 * 95};
        record(CLOCKS);
        judge(1'b0);

        // second reset in the middle of a frame, away from any edge
        #(PERIOD * 7 + 23);
        check_reset(2, 141);
        flips = '{2 * 5, 2 * 70, 2 * 100};
        record(CLOCKS);
        judge(1'b0);

        // test_req raised in every clock of the frame, in phase A and B by turns, and dropped one or
        // two frames and 13 clocks later in the other phase
        #(PERIOD * 3 + 61);
        check_reset(2, 90);
        flips.delete();
        for (int k = 0; k < SWEEP_PULSES; k++) begin
            int rise;
            int length;
            int phase;
            rise = 5 + k * SWEEP_SPACING;
            length = (k % 4 < 2) ? 2 * FRAME + 13 : FRAME + 13;
            phase = k % 2;
            flips.push_back(2 * rise + phase);
            flips.push_back(2 * (rise + length) + (1 - phase));
        end
        record(SWEEP_CLOCKS);
        judge(1'b1);

        done = 1'b1;
    end

endmodule

module sequencer_tb;

    sequencer_case #(.VOID_FRAMES(0)) void_0 ();
    sequencer_case #(.VOID_FRAMES(1)) void_1 ();
    sequencer_case #(.VOID_FRAMES(2)) void_2 ();
    column_case column ();

    initial begin
        int failures;
        int unknown_outputs;
        $timeformat(-9, 0, " ns", 0);
        wait (void_0.done && void_1.done && void_2.done && column.done);
        failures = void_0.failures + void_1.failures + void_2.failures + column.failures;
        unknown_outputs = void_0.unknown_outputs + void_1.unknown_outputs + void_2.unknown_outputs
                          + column.unknown_outputs;
        $display("void frames checked after reset and test_en changes: %0d, %0d, %0d at VOID_FRAMES 0, 1, 2",
                 void_0.events_checked, void_1.events_checked, void_2.events_checked);
        $display("reads checked on the column model: %0d, worst %.2f mV from an ideal column",
                 column.reads_checked, column.worst_mv);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
