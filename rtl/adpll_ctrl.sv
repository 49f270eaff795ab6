// ============================================================================================
// adpll_ctrl.sv: loop logic top, clocked by the reference
// ============================================================================================
// arm is the reference's high phase in the cycle after arm_cycle, through a flop on the falling
// edge, so it rises on a reference edge well after the previous clear and has no glitch.
`timescale 1ps/1ps
module adpll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        lead,
    input  logic [39:0] q_c,
    input  logic [23:0] q_f,
    input  logic        clk_div,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        en,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic        cal,
    output logic        arm,
    output logic        tap_prev,
    output logic [4:0]  n,
    output logic        div_rst,
    output logic        oe,
    output logic        lock,
    output logic        cal_fail
);
    logic        enable, soft_reset, n_write, cal_skip, gear_off;
    logic [4:0]  n_reg;
    logic signed [19:0] offset;
    logic [5:0]  ovr_band;
    logic [9:0]  ovr_d0, d0, code_cmd, core_fine;
    logic [12:0] ovr_r_cf, r_cf;
    logic [23:0] ovr_beta, ovr_alpha, beta, alpha;
    logic [19:0] ovr_r, r_tdc;
    logic [31:0] g;
    logic [3:0]  state;
    logic        lol_event, drive, load, arm_cycle;
    logic [15:0] lock_time;
    logic [7:0]  count;
    logic signed [19:0] e;
    logic [5:0]  j;
    logic [4:0]  f;

    regs u_regs (
        .clk (clk_ref), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .pslverr, .enable, .soft_reset, .n (n_reg), .n_write, .offset, .cal_skip, .gear_off,
        .ovr_band, .ovr_d0, .ovr_r_cf, .ovr_beta, .ovr_alpha, .ovr_r, .state, .lock, .lol_event,
        .cal_fail, .oe, .band, .fine, .r_tdc, .r_cf, .g, .alpha, .beta, .d0, .lock_time);

    div_counter u_count (.clk_div, .clk_ref, .rst_n, .count);

    loop_core u_core (
        .clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset, .beta, .alpha, .preset (code_cmd),
        .load, .fine (core_fine), .e, .j, .f);

    sequencer u_seq (
        .clk (clk_ref), .rst_n, .enable, .soft_reset, .n_write, .n_value (n_reg), .cal_skip,
        .gear_off, .ovr_band, .ovr_d0, .ovr_r_cf, .ovr_beta, .ovr_alpha, .ovr_r, .e, .j, .f,
        .count, .fine, .state, .en, .band, .drive, .code_cmd, .load, .cal, .arm_cycle,
        .tap_prev, .n, .div_rst, .oe, .lock, .lol_event, .cal_fail, .r_cf, .r_tdc, .g, .d0,
        .beta, .alpha, .lock_time);

    assign fine = drive ? code_cmd : core_fine;

    // arm
    logic arm_open;
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) arm_open <= 1'b0;
        else        arm_open <= arm_cycle;
    end
    assign arm = arm_open & clk_ref;
endmodule
