// ============================================================================================
// tb_dco_norm.sv: DCO_NORM of normalise, D0 and the band jump
// ============================================================================================
// The plant is N = 16, r = 110 LSB (normalise's reset value) and g = 80 ppm a code, with the
// DCO on frequency at code +target=D (real, may lie outside 0..1023). The phase drifts by
// N r g (D - code) LSB a cycle, starts at +start=P LSB on a divider restart and moves by one
// period r on a shorten or lengthen. The TDC saturates (j > 25) at 208 LSB. A start near 0
// makes the faster drift run off the range, so only one slope is read. +expect_jump=J and
// +expect_d0=C (within 16 codes) give the answer; the pytest also plants wrong ones.
`timescale 1ps/1ps
module tb_dco_norm;
    logic               clk = 0, rst_n = 0, start = 0;
    logic signed [19:0] e = '0;
    logic [5:0]         j = '0;
    logic [9:0]         code, d0;
    logic               cal, arm_cycle, tap_prev, div_rst, shorten, lengthen, done, fail;
    logic [12:0]        r_cf;
    logic [19:0]        r_tdc;
    logic signed [6:0]  jump;
    logic [23:0]        beta, alpha;
    logic [31:0]        g;
    real                target, start_phase, phase = 0.0;
    integer             expect_jump, expect_d0;

    localparam real N = 16.0, R = 110.0, G = 80e-6, R_CF = 8.0;

    normalise dut (.clk, .rst_n, .start_tdc (1'b0), .start_dco (start), .start_gains (1'b0),
                   .abort (1'b0), .n_div (5'd16), .e, .j, .f (5'd12), .code, .cal, .arm_cycle,
                   .tap_prev, .div_rst, .shorten, .lengthen, .done, .fail, .r_cf, .r_tdc, .d0,
                   .jump, .beta, .alpha, .g);

`include "unit_harness.svh"

    // the reading of the cycle that ends at this edge
    always @(posedge clk) begin
        if (div_rst) phase = start_phase;
        else         phase = phase + N * R * G * (target - $itor(code));
        if (shorten)  phase = phase - R;
        if (lengthen) phase = phase + R;
        #100;
        e = 20'($rtoi(phase * 256.0));
        j = ((phase < 0 ? -phase : phase) / R_CF > 40.0) ? 6'd40
            : 6'($rtoi((phase < 0 ? -phase : phase) / R_CF));
    end

    initial begin
        need_plusargs($value$plusargs("target=%f", target) &&
                      $value$plusargs("start=%f", start_phase) &&
                      $value$plusargs("expect_jump=%d", expect_jump) &&
                      $value$plusargs("expect_d0=%d", expect_d0));
        release_and_start();
        wait_done(80);
        #10;
        $display("jump %0d d0 %0d fail %b slopes %0d %0d", jump, d0, fail,
                 dut.slope_ok[0], dut.slope_ok[1]);
        check(done === 1'b1 && fail === 1'b0, "no done within 80 cycles or fail set");
        check(jump === 7'(expect_jump), $sformatf("jump %0d, expected %0d", jump, expect_jump));
        check(!(d0 > expect_d0 + 16 || d0 + 16 < expect_d0),
              $sformatf("d0 %0d, expected %0d", d0, expect_d0));
        report("tb_dco_norm");
    end
endmodule
