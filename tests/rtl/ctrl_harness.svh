// ============================================================================================
// ctrl_harness.svh: adpll_ctrl, reference clock and APB master
// ============================================================================================
    logic        clk_ref = 0, rst_n = 0, lead = 0, clk_div = 0;
    logic        psel = 0, penable = 0, pwrite = 0;
    logic [39:0] q_c = '0;
    logic [23:0] q_f = 24'h7;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, en, cal, arm, tap_prev, div_rst, oe, lock, cal_fail;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  n;
    logic [31:0] rd;
    logic        err, plant;
    string       which;

    adpll_ctrl dut (.*);

    always #2000 clk_ref = ~clk_ref;

`include "bench_check.svh"

    task automatic apb(input logic write, input logic [7:0] addr, input logic [31:0] data,
                       output logic [31:0] rdata, output logic err);
        @(posedge clk_ref) #100;
        psel = 1; pwrite = write; paddr = addr; pwdata = data;
        @(posedge clk_ref) #100;
        penable = 1;
        #1000;
        rdata = prdata; err = pslverr;
        @(posedge clk_ref) #100;
        psel = 0; penable = 0; pwrite = 0;
    endtask

    // band 20, D0 300, R 8, r 110, beta 1, alpha 1/64, cal_skip, no acquisition gear
    task automatic write_overrides();
        apb(1, 8'h38, 13'd2048, rd, err);
        apb(1, 8'h3C, 24'h100000, rd, err);
        apb(1, 8'h40, 24'h004000, rd, err);
        apb(1, 8'h44, 20'h06E00, rd, err);
        apb(1, 8'h34, {6'd0, 10'd300, 2'd0, 6'd20, 6'd0, 1'b1, 1'b1}, rd, err);
    endtask
