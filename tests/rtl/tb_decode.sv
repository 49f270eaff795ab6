// ============================================================================================
// tb_decode.sv: tdc_decode against its equation
// ============================================================================================
`timescale 1ps/1ps
module tb_decode;
    logic               lead;
    logic [39:0]        q_c;
    logic [23:0]        q_f;
    logic [12:0]        r_cf;
    logic signed [19:0] offset = '0;
    logic signed [19:0] e;
    logic [5:0]         j;
    logic [4:0]         f;
    integer             errors = 0;

    tdc_decode dut (.lead, .q_c, .q_f, .r_cf, .offset, .e, .j, .f);

    function automatic logic [39:0] therm40(input integer n);
        therm40 = (n >= 40) ? '1 : ((40'd1 << n) - 40'd1);
    endfunction
    function automatic logic [23:0] therm24(input integer n);
        therm24 = (n >= 24) ? '1 : ((24'd1 << n) - 24'd1);
    endfunction

    // expected e in fine LSBs, given as a real that the SQ12.8 result must equal exactly
    task automatic check(input logic ld, input logic [39:0] qc, input logic [23:0] qf,
                         input real r, input integer jx, input integer fx, input real ex,
                         input string what);
        lead = ld; q_c = qc; q_f = qf; r_cf = 13'($rtoi(r * 256.0 + 0.5));
        #10;
        if (j !== 6'(jx) || f !== 5'(fx) || $itor(e) / 256.0 != ex) begin
            errors++;
            $display("FAIL %s: lead=%0d j=%0d (exp %0d) f=%0d (exp %0d) e=%f (exp %f)",
                     what, ld, j, jx, f, fx, $itor(e) / 256.0, ex);
        end
    endtask

    initial begin
        // zero error reads j = 0, f = 3, whichever lead says
        check(1, therm40(0), therm24(3), 8.0, 0, 3, 0.0, "zero, lead 1");
        check(0, therm40(0), therm24(3), 8.0, 0, 3, 0.0, "zero, lead 0");
        // known codes, both signs: a factor of 2 or a swapped sign shows here
        check(1, therm40(2), therm24(5), 8.25, 2, 5, 18.5, "j2 f5 R8.25 +");
        check(0, therm40(2), therm24(5), 8.25, 2, 5, -18.5, "j2 f5 R8.25 -");
        check(1, therm40(1), therm24(0), 4.0, 1, 0, 1.0, "j1 f0 R4 +");
        check(0, therm40(1), therm24(0), 4.0, 1, 0, -1.0, "j1 f0 R4 -");
        check(1, therm40(0), therm24(0), 8.0, 0, 0, -3.0, "below bias +");
        check(0, therm40(0), therm24(0), 8.0, 0, 0, 3.0, "below bias -");
        check(1, therm40(40), therm24(24), 16.0, 40, 24, 661.0, "full scale R16 +");
        check(0, therm40(40), therm24(24), 16.0, 40, 24, -661.0, "full scale R16 -");
        check(1, therm40(7), therm24(11), 5.00390625, 7, 11, 7.0 * 5.00390625 + 8.0, "R LSB");
        check(1, therm40(40), therm24(24), 31.99609375, 40, 24, 40.0 * 31.99609375 + 21.0, "R max");
        // bubbles: count the ones, do not stop at the first zero
        check(1, 40'b1011, therm24(3), 8.0, 3, 3, 24.0, "coarse bubble");
        check(1, therm40(5) & ~40'b100, therm24(3), 8.0, 4, 3, 32.0, "coarse bubble low");
        check(0, therm40(4), 24'b1101_1111, 10.0, 4, 7, -44.0, "fine bubble");
        check(1, therm40(12) ^ 40'h400, therm24(9) ^ 24'h40, 6.5, 11, 8, 11.0 * 6.5 + 5.0, "both bubbles");
        // zero-code offset, both signs and both leads
        offset = 20'sd2432;   // 9.5 LSB
        check(1, therm40(1), therm24(9), 8.0, 1, 9, 4.5, "offset 9.5, lead 1");
        check(0, therm40(1), therm24(9), 8.0, 1, 9, -23.5, "offset 9.5, lead 0");
        offset = -20'sd768;   // -3 LSB
        check(1, therm40(2), therm24(5), 8.25, 2, 5, 21.5, "offset -3, lead 1");
        check(0, therm40(2), therm24(5), 8.25, 2, 5, -15.5, "offset -3, lead 0");
        offset = '0;

        // random codes against the equation
        for (int n = 0; n < 2000; n++) begin
            integer jr, fr, rf;
            logic   ld;
            jr = $urandom_range(40, 0);
            fr = $urandom_range(24, 0);
            rf = $urandom_range(16 * 256, 4 * 256);
            ld = $urandom_range(1, 0);
            check(ld, therm40(jr), therm24(fr), rf / 256.0, jr, fr,
                  (ld ? 1.0 : -1.0) * (jr * (rf / 256.0) + fr - 3), "random");
        end
        if (errors == 0) $display("PASS tb_decode");
        else $display("FAILED tb_decode: %0d errors", errors);
        $finish;
    end
endmodule
