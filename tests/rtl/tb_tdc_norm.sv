// ============================================================================================
// tb_tdc_norm.sv: TDC_NORM of normalise, R and r
// ============================================================================================
// The TDC has coarse/fine weight +rcf=R and the DCO a period of +r=P fine LSBs at mid code,
// 10 % longer at code 0 than at code 1023. The readings are ideal, j = floor(P / R) and
// f = floor(P - j R) + 3, and with tap_prev the residue is one coarse step longer. Prints r and
// R. fail must be set exactly when P is outside 40..400 (+expect_fail=0|1), and R and r must
// read within 0.25 LSB and 2 %.
//
// With +flips=M the second reading of M pairs in a row, from pair +flip_at=K (0) on, reads one
// coarse count more, as if the period crossed a boundary. Each such pair must be replaced
// 8 N + 4 codes further on (+n=N, 16), up from pairs 0..7 and down from pairs 8..15, on no
// other pair's code. 16 clean pairs must follow, and a fifth flip must end in fail.
`timescale 1ps/1ps
module tb_tdc_norm;
    logic               clk = 0, rst_n = 0, start = 0;
    logic signed [19:0] e = '0;
    logic [5:0]         j = '0;
    logic [4:0]         f = '0;
    logic [9:0]         code, d0;
    logic               cal, arm_cycle, tap_prev, div_rst, shorten, lengthen, done, fail;
    logic [12:0]        r_cf;
    logic [19:0]        r_tdc;
    logic signed [6:0]  jump;
    logic [23:0]        beta, alpha;
    logic [31:0]        g;
    real                rcf, period, p, res, r_read, rcf_read, p_mean;
    integer             expect_fail, jj, flips = 0, flip_at = 0, n = 16, pairs = 0, cycles = 0;
    integer             step, expected;
    integer             codes [0:31];

    normalise dut (.clk, .rst_n, .start_tdc (start), .start_dco (1'b0), .start_gains (1'b0),
                   .abort (1'b0), .n_div (5'(n)), .e, .j, .f, .code, .cal, .arm_cycle, .tap_prev,
                   .div_rst, .shorten, .lengthen, .done, .fail, .r_cf, .r_tdc, .d0, .jump, .beta,
                   .alpha, .g);

`include "unit_harness.svh"

    // the reading of the cycle that ends at this edge, for the code and tap of that cycle
    always @(posedge clk) begin
        p = period * (1.0 - 0.1 * ($itor(code) - 512.0) / 1024.0);
        if (tap_prev) p = p + rcf;
        jj = $rtoi(period * (1.0 - 0.1 * ($itor(code) - 512.0) / 1024.0) / rcf);
        res = p - jj * rcf;
        if (tap_prev && !dut.due && pairs >= flip_at && pairs < flip_at + flips) jj = jj + 1;
        if (dut.due && dut.second) begin
            if (pairs < 32) codes[pairs] = code;
            pairs = pairs + 1;
        end
        if (cal) cycles = cycles + 1;
        #100;
        j = (jj > 40) ? 6'd40 : 6'(jj);
        f = (res + 3.0 >= 24.0) ? 5'd24 : 5'($rtoi(res + 3.0));
    end

    initial begin
        need_plusargs($value$plusargs("rcf=%f", rcf) && $value$plusargs("r=%f", period) &&
                      $value$plusargs("expect_fail=%d", expect_fail));
        void'($value$plusargs("flips=%d", flips));
        void'($value$plusargs("flip_at=%d", flip_at));
        void'($value$plusargs("n=%d", n));
        release_and_start();
        wait_done(120);
        check(done === 1'b1, "no done within 120 cycles");
        #10;
        r_read = r_tdc / 256.0;
        rcf_read = r_cf / 256.0;
        // mean period over the 16 codes read, 32 + 64 k
        p_mean = 0.0;
        for (int k = 0; k < 16; k++)
            p_mean += period * (1.0 - 0.1 * (32.0 + 64.0 * k - 512.0) / 1024.0) / 16.0;
        $display("r %0.3f R %0.3f (expected %0.3f, %0.3f) fail %b", r_read, rcf_read, p_mean, rcf, fail);
        $display("pairs %0d, cycles with cal %0d", pairs, cycles);
        check(fail === 1'(expect_fail), $sformatf("fail = %b, expected %0d", fail, expect_fail));

        // replacements
        step = (flip_at < 8) ? 8 * n + 4 : -(8 * n + 4);
        if (flips <= 4) begin
            check(pairs == 16 + flips, $sformatf("%0d pairs, expected %0d", pairs, 16 + flips));
            for (int k = 0; k < 16 + flips; k++) begin
                if (k < flip_at)              expected = 32 + 64 * k;
                else if (k <= flip_at + flips) expected = 32 + 64 * flip_at + step * (k - flip_at);
                else                          expected = 32 + 64 * (k - flips);
                check(codes[k] == expected, $sformatf("pair %0d at code %0d, expected %0d", k,
                                                      codes[k], expected));
                if (k > flip_at && k <= flip_at + flips)
                    check(codes[k] % 64 != 32, $sformatf("replacement on pair code %0d", codes[k]));
            end
            check(cycles == 64 + 4 * flips, $sformatf("%0d cycles with cal", cycles));
        end else begin
            check(pairs == flip_at + 5, $sformatf("%0d pairs before the fifth flip's fail", pairs));
        end
        check(expect_fail || !(rcf_read < rcf - 0.25 || rcf_read > rcf + 0.25 ||
                               r_read < 0.98 * p_mean || r_read > 1.02 * p_mean), "r or R off");
        report("tb_tdc_norm");
    end
endmodule
