// tb_reset: after reset every output bit of loop_core is known (0 or 1), with the clock
// stopped, with the clock running and unknown TDC inputs during reset, and for cycles
// after release with the zero-error reading and no load. Any x or z fails.
`timescale 1ps/1ps
module tb_reset;
    logic        clk_ref, rst_n, lead, load;
    logic [39:0] q_c;
    logic [23:0] q_f;
    logic [12:0] r_cf;
    logic [23:0] beta, alpha;
    logic [9:0]  preset, fine;
    integer      errors = 0;

    loop_core dut (.clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset (20'sd0), .beta,
                   .alpha, .preset, .load, .fine);

    task automatic known(input string when_);
        if ((^fine) === 1'bx) begin
            errors++;
            $display("FAIL %s: fine = %b has unknown bits", when_, fine);
        end
        if ((^dut.u_filt.integ) === 1'bx || (^{dut.lead_r, dut.qc_r, dut.qf_r}) === 1'bx) begin
            errors++;
            $display("FAIL %s: state unknown (integ %h, tdc register %b %h %h)", when_,
                     dut.u_filt.integ, dut.lead_r, dut.qc_r, dut.qf_r);
        end
    endtask

    initial begin
        // everything unknown at power-up; the clock stopped low
        clk_ref = 0; rst_n = 1'bx;
        #1000 rst_n = 1;
        #1000 rst_n = 0;          // asynchronous reset, no clock edge
        #10 known("reset, clock stopped");
        if (fine !== 10'd512) begin
            errors++;
            $display("FAIL reset value %0d, expected 512", fine);
        end
        // clock running in reset with unknown TDC inputs, gains and load
        repeat (6) begin
            #2000 clk_ref = ~clk_ref;
            #10 known("reset, clock running, inputs unknown");
        end
        // release with the zero-error reading and known settings, no load
        lead = 0; q_c = '0; q_f = 24'h7; load = 0;
        r_cf = 13'd2048; beta = 24'd131072; alpha = 24'd2048; preset = 10'd100;
        #1000 rst_n = 1;
        repeat (40) begin
            #2000 clk_ref = ~clk_ref;
            #10 known("after release");
            if (fine !== 10'd512) begin
                errors++;
                $display("FAIL fine moved to %0d with zero error", fine);
            end
        end
        if (errors == 0) $display("PASS tb_reset");
        else $display("FAILED tb_reset: %0d errors", errors);
        $finish;
    end
endmodule
