// ============================================================================================
// loop_filter.sv: PI filter from the TDC counts to the fine code
// ============================================================================================
// code(k+1) = clamp(round(I(k) + beta * e(k)), 0, 1023), round half up
// I(k+1)    = I(k) + alpha * e(k), held while code(k+1) sits on a rail and e(k) pushes
//             further into it, and saturated at the register's range (+-2048 codes)
// load takes the preset D0 into I and the code on the next clk edge.
//
// Formats: e SQ12.8 in fine LSBs, beta and alpha UQ4.20 in codes a LSB, I SQ12.20 in codes.
// The products e * gain are exact with 28 fractional bits and are rounded to 20 before the
// sums. Reset puts I and the code at mid-scale so that every output bit is known before the
// first load.
//
// The products are not formed from e. By distributivity
//   e * gain = +-(j * (R * gain) + f * (256 * gain) - 768 * gain) - offset * gain
// and both roundings fold into one sum with the integrator, because 256 * I is a multiple of
// 256 and floor(floor(x / 256) / 2^20) = floor(x / 2^28):
//   code    = floor((beta * e + 256 * I + 2^7 + 2^27) / 2^28)
//   I + inc = floor((alpha * e + 256 * I + 2^7) / 2^8)
// R * gain and offset * gain are formed from registers on full-cycle paths, so the half cycle
// from the TDC register holds only the counts, eleven rows of partial products, a carry-save sum
// and one adder. No product is registered, so a gear shift or an OFFSET write acts in the same
// cycle as with e * gain. The sums equal the products of the decoded e while e does not wrap,
// which holds for every reading when |offset| <= 747 LSBs. e itself only sets the hold.
`timescale 1ps/1ps
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,     // take preset on this edge
    input  logic [9:0]         preset,   // D0, the code found at band selection
    input  logic               lead,
    input  logic [5:0]         j,
    input  logic [4:0]         f,
    input  logic signed [19:0] e,        // SQ12.8, the same reading decoded
    input  logic [12:0]        r_cf,     // UQ5.8
    input  logic signed [19:0] offset,   // SQ12.8
    input  logic [23:0]        beta,     // UQ4.20
    input  logic [23:0]        alpha,    // UQ4.20
    output logic [9:0]         code
);
    localparam logic [9:0] CODE_MID = 10'd512;

    logic signed [31:0] integ;                 // I, SQ12.20
    logic signed [45:0] integ_x;               // 256 * I
    logic signed [17:0] code_r;                // round(I + beta * e)
    logic signed [37:0] integ_s;               // I + alpha * e before saturation
    logic               hi, lo, hold, sat_high, sat_low;
    logic [9:0]         code_d;
    logic signed [31:0] integ_d;

    assign integ_x = {{6{integ[31]}}, integ, 8'd0};

    // Kogge-Stone carries, so the final adder is log-deep whatever the mapper makes of it
    function automatic logic [45:0] prefix_add(input logic [45:0] a, input logic [45:0] b);
        logic [45:0] g, p;
        g = a & b;
        p = a ^ b;
        for (int span = 1; span < 46; span *= 2)
            for (int i = 45; i >= span; i--) begin
                g[i] = g[i] | (p[i] & g[i - span]);
                p[i] = p[i] & p[i - span];
            end
        prefix_add = a ^ b ^ {g[44:0], 1'b0};
    endfunction

    // Carry-save sum: full adders take three rows to two until two are left, then one adder.
    function automatic logic [45:0] sum_rows(input logic [11:0][45:0] rows);
        logic [45:0] a, b, c;
        int count, next;
        count = 12;
        while (count > 2) begin
            next = 0;
            for (int i = 0; i + 2 < count; i += 3) begin
                a = rows[i];
                b = rows[i + 1];
                c = rows[i + 2];
                rows[next]     = a ^ b ^ c;
                rows[next + 1] = ((a & b) | (a & c) | (b & c)) << 1;
                next += 2;
            end
            for (int i = count - count % 3; i < count; i++) begin
                rows[next] = rows[i];
                next += 1;
            end
            count = next;
        end
        sum_rows = prefix_add(rows[0], rows[1]);
    endfunction

    // e * gain + base from the counts, 28 fractional bits, modulo 2^46 (which holds every sum
    // formed here). A lagging reading inverts every row and adds their number back.
    function automatic logic signed [45:0] gain_sum(
        input logic leading, input logic [5:0] coarse, input logic [4:0] vernier,
        input logic [12:0] weight, input logic signed [19:0] zero_code, input logic [23:0] gain,
        input logic signed [45:0] base);
        logic [45:0]       coarse_step, vernier_step, bias_term, offset_term, flip;
        logic [11:0][45:0] rows;

        // ahead of the reading
        coarse_step  = 46'(weight) * 46'(gain);
        vernier_step = {14'd0, gain, 8'd0};
        bias_term    = 46'(gain) * 46'd768;
        offset_term  = 46'(zero_code) * 46'(gain);

        // from the reading
        flip = {46{~leading}};
        for (int i = 0; i < 6; i++) rows[i] = (coarse[i] ? coarse_step << i : 46'd0) ^ flip;
        for (int i = 0; i < 5; i++) rows[6 + i] = (vernier[i] ? vernier_step << i : 46'd0) ^ flip;
        rows[11] = leading ? base - offset_term - bias_term
                           : base - offset_term + bias_term + 46'd11;
        gain_sum = sum_rows(rows);
    endfunction

    assign code_r  = 18'(gain_sum(lead, j, f, r_cf, offset, beta, integ_x + 46'sd134217856) >>> 28);
    assign integ_s = 38'(gain_sum(lead, j, f, r_cf, offset, alpha, integ_x + 46'sd128) >>> 8);

    // rails, hold and saturation as bit tests on the sums
    assign hi       = !code_r[17] && |code_r[16:10];
    assign lo       = code_r[17];
    assign hold     = (hi && !e[19] && |e[18:0]) || (lo && e[19]);
    assign sat_high = !integ_s[37] && |integ_s[36:31];
    assign sat_low  = integ_s[37] && !(&integ_s[36:31]);

    always_comb begin
        if (load)     code_d = preset;
        else if (hi)  code_d = 10'd1023;
        else if (lo)  code_d = 10'd0;
        else          code_d = code_r[9:0];

        if (load)                              integ_d = {2'b00, preset, 20'd0};
        else if (hold)                         integ_d = integ;
        else if (sat_high)                     integ_d = 32'sh7FFF_FFFF;
        else if (sat_low)                      integ_d = 32'sh8000_0000;
        else                                   integ_d = integ_s[31:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= {2'b00, CODE_MID, 20'd0};
            code  <= CODE_MID;
        end else begin
            integ <= integ_d;
            code  <= code_d;
        end
    end
endmodule
