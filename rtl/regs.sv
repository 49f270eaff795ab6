// ============================================================================================
// regs.sv: APB3 register block of adpll_regs.rdl
// ============================================================================================
// Written by hand against adpll_regs.rdl, field for field, because the PeakRDL block does not
// compile in Icarus. No wait states. An unmapped address or a refused N write ends with pslverr.
`timescale 1ps/1ps
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        enable,
    output logic        soft_reset,
    output logic [4:0]  n,
    output logic        n_write,        // an accepted N write, one cycle
    output logic signed [19:0] offset,
    output logic        cal_skip,
    output logic        gear_off,
    output logic [5:0]  ovr_band,
    output logic [9:0]  ovr_d0,
    output logic [12:0] ovr_r_cf,
    output logic [23:0] ovr_beta,
    output logic [23:0] ovr_alpha,
    output logic [19:0] ovr_r,

    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lol_event,
    input  logic        cal_fail,
    input  logic        oe,
    input  logic [5:0]  band,
    input  logic [9:0]  fine,
    input  logic [19:0] r_tdc,
    input  logic [12:0] r_cf,
    input  logic [31:0] g,
    input  logic [23:0] alpha,
    input  logic [23:0] beta,
    input  logic [9:0]  d0,
    input  logic [15:0] lock_time
);
    // ---- address map ----------------------------------------------------------------------
    localparam logic [7:0] A_CTRL      = 8'h00,
                           A_N         = 8'h04,
                           A_STATUS    = 8'h08,
                           A_BAND      = 8'h0C,
                           A_FINE      = 8'h10,
                           A_R_TDC     = 8'h14,
                           A_R_CF      = 8'h18,
                           A_G_DCO     = 8'h1C,
                           A_ALPHA     = 8'h20,
                           A_BETA      = 8'h24,
                           A_D0        = 8'h28,
                           A_LOCK_TIME = 8'h2C,
                           A_OFFSET    = 8'h30,
                           A_OVR       = 8'h34,
                           A_OVR_R_CF  = 8'h38,
                           A_OVR_BETA  = 8'h3C,
                           A_OVR_ALPHA = 8'h40,
                           A_OVR_R     = 8'h44;

    // OFFSET resets to a design constant, 15.0 LSB, because a chip can't know its corner. With
    // ref and div coincident at the pfd's inputs the front end reads about 15 LSB at tt (36 ps of
    // fixed div delay over a 2.35 ps LSB), 15.8 at ss and 13.5 at ff, so the lock point stays
    // within about 3 ps of coincidence. A write overrides it for bring-up.
    localparam logic signed [19:0] OFFSET_RESET = 20'sd3840;      // SQ12.8

    logic access, wr, mapped, n_legal;
    logic lol, refused;

    assign access  = psel && penable;
    assign wr      = access && pwrite;
    assign n_legal = pwdata[31:5] == '0 && pwdata[4:0] >= 5'd10 && pwdata[4:0] <= 5'd16;
    assign pready  = 1'b1;
    assign mapped  = paddr[1:0] == 2'b00 && paddr <= A_OVR_R;
    assign pslverr = access && (!mapped || (pwrite && paddr == A_N && !n_legal));

    // ---- writes ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1; soft_reset <= 1'b0; n <= 5'd16; n_write <= 1'b0; offset <= OFFSET_RESET;
            cal_skip <= 1'b0; gear_off <= 1'b0; ovr_band <= 6'd32; ovr_d0 <= 10'd512;
            ovr_r_cf <= 13'd2048; ovr_beta <= 24'h100000; ovr_alpha <= 24'h004000;
            ovr_r <= 20'h06E00; lol <= 1'b0; refused <= 1'b0;
        end else begin
            soft_reset <= 1'b0;
            n_write    <= 1'b0;
            if (lol_event) lol <= 1'b1;
            if (wr) begin
                case (paddr)
                    A_CTRL: begin
                        enable     <= pwdata[0];
                        soft_reset <= pwdata[1];
                    end
                    A_N: begin
                        if (n_legal) begin
                            n       <= pwdata[4:0];
                            n_write <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    A_STATUS: begin
                        if (pwdata[5] && !lol_event) lol <= 1'b0;
                        if (pwdata[8]) refused <= 1'b0;
                    end
                    A_OFFSET:    offset    <= pwdata[19:0];
                    A_OVR: begin
                        cal_skip <= pwdata[0];
                        gear_off <= pwdata[1];
                        ovr_band <= pwdata[13:8];
                        ovr_d0   <= pwdata[25:16];
                    end
                    A_OVR_R_CF:  ovr_r_cf  <= pwdata[12:0];
                    A_OVR_BETA:  ovr_beta  <= pwdata[23:0];
                    A_OVR_ALPHA: ovr_alpha <= pwdata[23:0];
                    A_OVR_R:     ovr_r     <= pwdata[19:0];
                    default: ;
                endcase
            end
        end
    end

    // ---- reads ----------------------------------------------------------------------------
    always_comb begin
        prdata = '0;
        case (paddr)
            A_CTRL:      prdata = {30'd0, 1'b0, enable};
            A_N:         prdata = {27'd0, n};
            A_STATUS:    prdata = {23'd0, refused, oe, cal_fail, lol, lock, state};
            A_BAND:      prdata = {26'd0, band};
            A_FINE:      prdata = {22'd0, fine};
            A_R_TDC:     prdata = {12'd0, r_tdc};
            A_R_CF:      prdata = {19'd0, r_cf};
            A_G_DCO:     prdata = g;
            A_ALPHA:     prdata = {8'd0, alpha};
            A_BETA:      prdata = {8'd0, beta};
            A_D0:        prdata = {22'd0, d0};
            A_LOCK_TIME: prdata = {16'd0, lock_time};
            A_OFFSET:    prdata = {12'd0, offset};
            A_OVR:       prdata = {6'd0, ovr_d0, 2'd0, ovr_band, 6'd0, gear_off, cal_skip};
            A_OVR_R_CF:  prdata = {19'd0, ovr_r_cf};
            A_OVR_BETA:  prdata = {8'd0, ovr_beta};
            A_OVR_ALPHA: prdata = {8'd0, ovr_alpha};
            A_OVR_R:     prdata = {12'd0, ovr_r};
            default:     prdata = '0;
        endcase
    end
endmodule
