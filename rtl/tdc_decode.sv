// ============================================================================================
// tdc_decode.sv: TDC thermometers to the signed phase error
// ============================================================================================
// e = (lead ? +1 : -1) * (j * R + f - 3) - offset, in fine LSBs.
// 3 is the Vernier's own bias. offset is the OFFSET register, whose reset value is the front end's
// design zero code: the PFD's fixed div delay keeps the interval one-signed in lock, and removing
// its code here makes the loop null the phase at the PFD's inputs. The delay in LSBs moves with
// the corner (about 15 at tt, 15.8 at ss, 13.5 at ff), and that spread is the static phase
// error.
// Counts are population counts, so a bubble moves e by its own weight instead of cutting the code.
`timescale 1ps/1ps
module tdc_decode (
    input  logic               lead,     // ref edge first at the PFD's flip-flops
    input  logic [39:0]        q_c,
    input  logic [23:0]        q_f,
    input  logic [12:0]        r_cf,     // UQ5.8
    input  logic signed [19:0] offset,   // SQ12.8
    output logic signed [19:0] e,        // SQ12.8
    output logic [5:0]         j,
    output logic [4:0]         f
);
    localparam int BIAS = 3;

    // Kogge-Stone carries, so the final adder is log-deep whatever the mapper makes of it
    function automatic logic [19:0] prefix_add(input logic [19:0] a, input logic [19:0] b);
        logic [19:0] g, p;
        g = a & b;
        p = a ^ b;
        for (int span = 1; span < 20; span *= 2)
            for (int i = 19; i >= span; i--) begin
                g[i] = g[i] | (p[i] & g[i - span]);
                p[i] = p[i] & p[i - span];
            end
        prefix_add = a ^ b ^ {g[18:0], 1'b0};
    endfunction

    // Carry-save sum: full adders take three rows to two until two are left, then one adder.
    // The adders of a population count are the same ones on rows of a single bit.
    function automatic logic [19:0] sum_rows(input logic [39:0][19:0] rows, input int count);
        logic [19:0] a, b, c;
        int next;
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

    // counts
    logic [39:0][19:0] coarse_bits, vernier_bits;

    always_comb begin
        for (int i = 0; i < 40; i++) coarse_bits[i] = 20'(q_c[i]);
        vernier_bits = '0;
        for (int i = 0; i < 24; i++) vernier_bits[i] = 20'(q_f[i]);
    end

    assign j = 6'(sum_rows(coarse_bits, 40));
    assign f = 5'(sum_rows(vernier_bits, 24));

    // The sign is applied row by row (-x = ~x + 1 modulo 2^20), so that one carry-save sum
    // gives e from the counts. Every term is modulo 2^20, exactly as the register's wrap.
    logic [39:0][19:0] rows;
    logic [19:0]       flip;

    assign flip = {20{~lead}};

    always_comb begin
        rows = '0;
        for (int i = 0; i < 6; i++) rows[i] = (j[i] ? 20'(r_cf) << i : 20'd0) ^ flip;
        rows[6] = {7'd0, f, 8'd0} ^ flip;
        rows[7] = lead ? 20'(-BIAS * 256) - offset : 20'(BIAS * 256 + 7) - offset;
    end

    assign e = sum_rows(rows, 8);
endmodule
