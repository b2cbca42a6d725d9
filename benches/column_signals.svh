// the column model's ports in a testbench
logic clk = 1'b0;
logic rst_n = 1'b0;
logic test_req = 1'b0;
real  iph [16];
real  itest = 0.0;
real  bus;
logic frame;
logic valid;
logic test_en;
real  int_end [16];

// sixteen currents 100 to 300 nA, 13.3 nA apart, low and high by turns in read order
function automatic real bonded(input int k);
    int rank;
    rank = (k % 2 == 0) ? k / 2 : 15 - k / 2;
    return 100e-9 + rank * 200e-9 / 15;
endfunction
