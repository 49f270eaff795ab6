// tb_ctrl_reset: every output bit of adpll_ctrl is known after reset, with the clocks stopped,
// with them running and unknown inputs during reset, and for 200 cycles after release.
// Prints "unknown_bits N" (the largest count seen) and PASS only when N is 0. With +plant an
// unknown psel reaches an unmapped address, so pslverr is unknown and the bench must fail.
`timescale 1ps/1ps
module tb_ctrl_reset;
    logic        clk_ref, rst_n, lead, clk_div, psel, penable, pwrite;
    logic [39:0] q_c;
    logic [23:0] q_f;
    logic [7:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr, en, cal, arm, tap_prev, div_rst, oe, lock, cal_fail;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  n;
    integer      worst = 0;

    adpll_ctrl dut (.*);

    function automatic integer unknowns();
        logic [31+1+1+1+6+10+1+1+1+5+1+1+1+1:0] all;
        integer c;
        all = {prdata, pready, pslverr, en, band, fine, cal, arm, tap_prev, n, div_rst, oe,
               lock, cal_fail};
        c = 0;
        foreach (all[i]) if (all[i] !== 1'b0 && all[i] !== 1'b1) c++;
        return c;
    endfunction

    task automatic look(input string when_);
        integer c;
        c = unknowns();
        if (c > worst) worst = c;
        if (c != 0) $display("unknown output bits %0d %s", c, when_);
    endtask

    initial begin
        // power-up: everything unknown, clocks stopped
        clk_ref = 0; clk_div = 0; rst_n = 1'bx;
        psel = 0; penable = 0; pwrite = 0; paddr = '0; pwdata = '0;
        #1000 rst_n = 0;
        #10 look("reset, clocks stopped");

        // clocks running in reset, TDC inputs unknown
        repeat (8) begin
            #2000 clk_ref = ~clk_ref; clk_div = ~clk_div;
            #10 look("reset, clocks running");
        end

        // release with the zero-error reading
        lead = 0; q_c = '0; q_f = 24'h7;
        #1000 rst_n = 1;
        if ($test$plusargs("plant")) begin
            psel = 1'bx; penable = 1; paddr = 8'h50;
        end
        repeat (400) begin
            #2000 clk_ref = ~clk_ref; clk_div = ~clk_div;
            #10 look("after release");
        end
        $display("unknown_bits %0d", worst);
        if (worst == 0) $display("PASS tb_ctrl_reset");
        else $display("FAILED tb_ctrl_reset");
        $finish;
    end
endmodule
