`timescale 1ns/1ps

`ifdef PARAMETER_FILE
`include `PARAMETER_FILE
`else
`define MODEL_PARAMETERS .VOID_FRAMES(1)
`endif

// Long runs of the column model, printed a read a line:
//     read <frame> <k> <valid> <test_en> <current> <bus> <int_end>
// +record=match: 100, 200 and 300 nA by turns, INT at each read's transfer in the second frame,
//     int_end <k> <current> <int_end>
// +record=transfer: 0 to 450 nA in 5 nA steps, sixteen currents a frame, changed at clock 20
// +record=frames: 100 frames from reset, unbonded pixels in test mode for frames 50 to 74
module model_record_tb;

    localparam int  PERIOD = 200;
    localparam real STEP = 5e-9;
    localparam int  POINTS = 91;
    localparam real ITEST = 200e-9;

`include "column_signals.svh"
    real  current [16];

    column_model #(`MODEL_PARAMETERS) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // the bus holds read k in the k-th clock from FRAME's rise, sampled 1 ns before its end
    task automatic read_frame(input int number);
        time start;
        @(posedge frame);
        start = $time;
        for (int k = 0; k < 16; k++) begin
            #(start + (k + 1) * PERIOD - 1 - $time);
            $display("read %0d %0d %b %b %e %.6f %.6f", number, k, valid, test_en, current[k], bus, int_end[k]);
        end
    endtask

    // currents change at clock 20, when no window is open; the reads of the next bus frame carry them
    task automatic wait_clock_20();
        @(posedge frame);
        repeat (17) @(posedge clk);
    endtask

    string record;

    always @(test_en) itest = (test_en === 1'b1) ? ITEST : 0.0;

    initial begin
        if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record=");
        for (int k = 0; k < 16; k++) begin
            iph[k] = bonded(k);
            current[k] = bonded(k);
        end
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        if (record == "match") begin
            for (int k = 0; k < 16; k++) iph[k] = 100e-9 * (1 + k % 3);
            repeat (2) @(posedge frame);
            repeat (40) @(posedge clk);
            for (int k = 0; k < 16; k++) $display("int_end %0d %e %.9f", k, iph[k], int_end[k]);
        end else if (record == "transfer") begin
            int frames;
            frames = (POINTS + 15) / 16;
            read_frame(0);
            for (int f = 0; f < frames; f++) begin
                wait_clock_20();
                for (int k = 0; k < 16; k++) begin
                    int point;
                    point = (f * 16 + k) % POINTS;
                    iph[k] = point * STEP;
                    current[k] = iph[k];
                end
                read_frame(f + 1);
            end
        end else if (record == "frames") begin
            for (int f = 0; f < 100; f++) begin
                if (f == 49 || f == 74) begin
                    // requested in the frame before, taken at its clock 20
                    test_req = (f == 49);
                    fork
                        begin
                            @(test_en);
                            for (int k = 0; k < 16; k++) begin
                                iph[k] = test_en ? 0.0 : bonded(k);
                                current[k] = test_en ? ITEST : bonded(k);
                            end
                        end
                    join_none
                end
                read_frame(f);
            end
        end else begin
            $fatal(1, "unknown record %s", record);
        end
        $finish;
    end

endmodule
