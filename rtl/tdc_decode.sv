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

    // counts
    always_comb begin
        j = '0;
        for (int i = 0; i < 40; i++) j = j + 6'(q_c[i]);
        f = '0;
        for (int i = 0; i < 24; i++) f = f + 5'(q_f[i]);
    end

    // weighted, signed, offset removed
    logic        [18:0] jr;
    logic signed [19:0] mag;
    assign jr  = 19'(j) * 19'(r_cf);
    assign mag = $signed({1'b0, jr}) + $signed({7'd0, f, 8'd0}) - 20'(BIAS * 256);
    assign e   = (lead ? mag : -mag) - offset;
endmodule
