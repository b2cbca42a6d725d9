`timescale 1ns/1ps

// The sequencer driving the column model through frames of known currents, normal mode, then
// unbonded pixels in test mode, then normal mode again. Every read of a frame that VALID marks
// must sit on the bus in its own clock within 2% of full swing of an ideal column,
//     bus = VCOL + (VCOL - VRST) + i Tw / CINT,
// and VALID must be low for exactly the frames that follow reset and each TEST_EN change.
module column_case;

    localparam int  PERIOD = 200;
    localparam int  VOID_FRAMES = 1;
    localparam real VRST = 1.6;
    localparam real VCOL = 0.93;
    localparam real CINT = 643e-15;
    localparam real WINDOW = 2.1e-6;      // RST release to TX opening, 10.5 clocks
    localparam real TOLERANCE = 0.02;
    localparam real ITEST = 200e-9;

`include "column_signals.svh"

    column_model #(.VOID_FRAMES(VOID_FRAMES)) dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int reads_checked = 0;
    real worst_mv = 0.0;
    bit done = 1'b0;

    always #(PERIOD / 2) if (!done) clk = ~clk;

    task automatic fail(input string message);
        if (failures < 20) $display("FAIL (column) at %0t: %s", $time, message);
        failures++;
    endtask

    function automatic real ideal(input real i);
        return VCOL + (VCOL - VRST) + i * WINDOW / CINT;
    endfunction

    // unbonded in test mode: the detectors leave as TEST_EN rises, when no window is open
    bit unbond = 1'b0;

    always @(test_en) begin
        for (int k = 0; k < 16; k++) iph[k] = (test_en === 1'b1 && unbond) ? 0.0 : bonded(k);
        itest = (test_en === 1'b1) ? ITEST : 0.0;
    end

    // frames on the bus: FRAME high in the clock of read 0, each read sampled at the end of its clock
    int  frames_seen = 0;
    int  since_event = 0;
    bit  mode_seen = 1'b0;
    bit  test_then;

    always @(posedge clk) begin
        #1;
        if (rst_n && ($isunknown(frame) || $isunknown(valid) || $isunknown(test_en))) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("UNKNOWN (column) at %0t: frame %b valid %b test_en %b", $time,
                                               frame, valid, test_en);
        end
    end

    // TEST_EN moves at clock 20, so a change is seen before the next FRAME
    always @(test_en) if (rst_n && mode_seen && test_en !== test_then) since_event = 0;

    // from the edge where FRAME rises, read k is sampled 1 ns before the end of its clock
    task automatic read_frame();
        real samples [16];
        time start;
        bit  marked;
        @(posedge frame);
        start = $time;
        test_then = test_en;
        mode_seen = 1'b1;
        #1;
        marked = valid;
        for (int k = 0; k < 16; k++) begin
            #(start + (k + 1) * PERIOD - 1 - $time);
            samples[k] = bus;
            if (frame !== (k == 0)) fail($sformatf("FRAME is %b in the clock of read %0d", frame, k));
            if (valid !== marked) fail($sformatf("VALID moves within the frame, at read %0d", k));
        end
        frames_seen++;
        since_event++;
        if (marked !== (since_event > VOID_FRAMES))
            fail($sformatf("VALID %b in bus frame %0d after reset or a TEST_EN change", marked, since_event));
        if (marked === 1'b1) begin
            for (int k = 0; k < 16; k++) begin
                real want;
                want = ideal(test_en ? ITEST + (unbond ? 0.0 : bonded(k)) : bonded(k));
                if ((samples[k] - want) * 1e3 > worst_mv) worst_mv = (samples[k] - want) * 1e3;
                if ((want - samples[k]) * 1e3 > worst_mv) worst_mv = (want - samples[k]) * 1e3;
                if (samples[k] - want > TOLERANCE || want - samples[k] > TOLERANCE)
                    fail($sformatf("read %0d of frame %0d (test_en %b) is %.4f V, ideal %.4f V",
                                   k, frames_seen, test_en, samples[k], want));
                reads_checked++;
            end
        end
    endtask

    task automatic frames(input int count);
        repeat (count) read_frame();
    endtask

    initial begin
        for (int k = 0; k < 16; k++) iph[k] = bonded(k);
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        since_event = 0;

        // normal mode, then test mode on unbonded pixels, then normal again
        frames(4);
        unbond = 1'b1;
        test_req = 1'b1;
        frames(4);
        test_req = 1'b0;
        frames(4);

        if (frames_seen != 12) fail($sformatf("%0d bus frames seen, not 12", frames_seen));
        if (reads_checked != 16 * 9) fail($sformatf("%0d reads checked, not %0d", reads_checked, 16 * 9));
        done = 1'b1;
    end

endmodule
