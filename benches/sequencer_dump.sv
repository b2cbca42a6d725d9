`timescale 1ns/1ps

module sequencer_dump;

    localparam int PERIOD = 200;
    localparam int FRAME = 40;
    localparam int REQUEST_CLOCK = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_req = 1'b0;
    logic [15:0] rst;
    logic [15:0] tx;
    logic        mrst;
    logic [1:0]  track;
    logic [1:0]  sel;
    logic        cs;
    logic        cw;
    logic        col_hold;
    logic        test_en;
    logic        frame;
    logic        valid;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    string vcd_path;

    task automatic next_frame();
        do begin
            @(posedge clk);
            #1;
        end while (dut.count != 0);
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path)) vcd_path = "build/rtl/sequencer_dump.vcd";
        $dumpfile(vcd_path);
        $dumpvars(0, sequencer_dump);

        // reset released away from both clock edges
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        // the request rises in the second whole frame, the first that VALID marks
        repeat (2) next_frame();
        repeat (REQUEST_CLOCK) @(posedge clk);
        #(PERIOD / 4);
        test_req = 1'b1;

        next_frame();
        repeat (FRAME / 2) @(posedge clk);
        $finish;
    end

endmodule
