// ============================================================================================
// loop_core.sv: TDC register, decode, PI filter, fine code
// ============================================================================================
// The TDC register takes the reading on the falling ref edge, 2 ns into the cycle, because the
// analog side clears the TDC about 200 ps later; decode and filter are combinational from it and
// the fine code is registered on the rising edge, so a reading of cycle k moves the code at the
// start of cycle k+1 (latency 1). That half-cycle path is timed as it stands, so the filter
// takes the counts and multiplies the gains out on full-cycle paths.
`timescale 1ps/1ps
module loop_core (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               lead,
    input  logic        [39:0] q_c,
    input  logic        [23:0] q_f,
    input  logic        [12:0] r_cf,     // UQ5.8 coarse/fine weight
    input  logic signed [19:0] offset,   // SQ12.8 zero-code of the front end
    input  logic        [23:0] beta,     // UQ4.20 codes per fine LSB
    input  logic        [23:0] alpha,    // UQ4.20 codes per fine LSB
    input  logic         [9:0] preset,   // D0
    input  logic               load,
    output logic         [9:0] fine,
    output logic signed [19:0] e,        // SQ12.8, the reading of the cycle just ended
    output logic         [5:0] j,
    output logic         [4:0] f
);
    logic        lead_r;
    logic [39:0] qc_r;
    logic [23:0] qf_r;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lead_r <= 1'b0;
            qc_r   <= '0;
            qf_r   <= 24'h000007;   // f = 3: zero error
        end else begin
            lead_r <= lead;
            qc_r   <= q_c;
            qf_r   <= q_f;
        end
    end

    tdc_decode u_dec (
        .lead (lead_r), .q_c (qc_r), .q_f (qf_r), .r_cf (r_cf), .offset (offset),
        .e (e), .j (j), .f (f)
    );

    loop_filter u_filt (
        .clk (clk_ref), .rst_n (rst_n), .load (load), .preset (preset), .lead (lead_r),
        .j (j), .f (f), .e (e), .r_cf (r_cf), .offset (offset), .beta (beta), .alpha (alpha),
        .code (fine)
    );
endmodule
