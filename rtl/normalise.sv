// ============================================================================================
// normalise.sv: TDC and DCO normalisation, loop gains
// ============================================================================================
// R is averaged over 16 pairs at fine codes 32 + 64 k, so the DCO period sweeps about a coarse
// step and the residues spread; repeated readings of one period would round R to a whole
// number. The second reading of a pair uses the previous tap (tap_prev), which lengthens the
// residue by one coarse step and keeps the Vernier off its low end.
//
// Without noise the two readings of a pair share their rounding, so a pair's difference is
// off only where period noise moves one reading across a fine code edge. At 0.2 ps rms that
// happens in about one pair in fourteen, by one LSB either way. Eight pairs left R up to 2.8 %
// off (0.9 % rms) against its 1 % share of K's 8 %, and 16 pairs bring that to 1.4 % (0.8 %
// rms) at 32 more cycles. Reading each pair's second tap twice does worse for the same cycles,
// because the first reading's noise is then averaged over fewer readings.
//
// A pair whose coarse count changes between its two readings had a period within noise of a
// coarse boundary. It is dropped and replaced by a pair 8 N + 4 codes further on, up from the
// lower eight pairs and down from the upper eight, which moves the period by about 2.7 ps (an
// eighth of a coarse step at 80 ppm a code). A retake at the same code would sit at the same
// boundary. The extra 4 codes keep every replacement off the other pairs' codes at N = 16,
// where four steps of 8 N would be a multiple of 64. Up to four pairs are replaced, so
// TDC_NORM takes at most 20 pairs (80 cycles) and fails at a fifth straddling pair, when 16
// clean pairs can no longer be had.
//
// The phase slopes s1 at code 256 and s2 at code 768 give N*g*r = (s1 - s2) / 512 without
// knowing N, g or r separately, so beta = K / (N*g*r) = 512 * K / (s1 - s2).
//
// A D0 outside 10..90 % is turned into bands with the DCO bench's figures at tt for a 4.25 fF
// band unit: a band adds about 7.1 ps to the period and a code takes about 80 ppm off it, so
// near N times the reference a band spans 7.1 ps / (80 ppm * 4 ns) = 22 codes per unit of N
// (about 350 at N = 16). The 5.5 fF unit spans about 27 at tt, and a D0 inside the fine range
// still moves one band at N = 16. When only one slope can be read, its partner is made from the nominal g, so that
// D0 is still extrapolated and the band moves by the right number of steps.
`timescale 1ps/1ps
module normalise (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start_tdc,
    input  logic               start_dco,
    input  logic               start_gains,
    input  logic               abort,        // back to IDLE, strobes and cal low
    input  logic [4:0]         n_div,
    input  logic signed [19:0] e,            // SQ12.8, reading of the cycle just ended
    input  logic [5:0]         j,
    input  logic [4:0]         f,
    output logic [9:0]         code,
    output logic               cal,
    output logic               arm_cycle,    // arm in the next cycle
    output logic               tap_prev,
    output logic               div_rst,
    output logic               shorten,      // divide by N-1 once
    output logic               lengthen,     // divide by N+1 once
    output logic               done,
    output logic               fail,
    output logic [12:0]        r_cf,         // UQ5.8
    output logic [19:0]        r_tdc,        // UQ12.8
    output logic [9:0]         d0,
    output logic signed [6:0]  jump,         // bands to move, 0 when D0 is inside 10..90 %
    output logic [23:0]        beta,         // UQ4.20
    output logic [23:0]        alpha,        // UQ4.20
    output logic [31:0]        g             // UQ0.32
);
    localparam logic [15:0] K_Q16   = 16'd10813;    // K = 0.165
    localparam logic [5:0]  J_SAT   = 6'd25;        // 0.8 of a 32-cell range
    localparam int          READS   = 12;           // readings a code before giving up
    localparam int          SHIFTS  = 3;
    localparam int          PAIRS   = 16;           // clean pairs for R and r
    localparam int          REPLACE = 4;            // straddling pairs replaced before FAIL
    localparam logic signed [13:0] D0_LOW  = 14'sd102;
    localparam logic signed [13:0] D0_HIGH = 14'sd921;
    localparam logic [4:0]  CODES_N = 5'd22;        // codes a band per unit of N
    localparam logic [11:0] G_NOMINAL = 12'd2684;   // 2048 g at 80 ppm a code, UQ0.14

    typedef enum logic [3:0] {
        IDLE, T_SLOT, T_END, D_START, D_SKIP, D_READ, D_SLOPE, D_CHECK, D_DIV, D_BANDS, D_END,
        G_DIV
    } step_t;
    step_t step;

    logic        due;                    // a reading on this edge
    logic        second;                 // the pair's second reading, tap_prev
    logic [3:0]  clean;                  // clean pairs so far
    logic [2:0]  drops;                  // straddling pairs dropped
    logic [5:0]  j_prev;
    logic [4:0]  f_prev;
    logic [9:0]  sum_j;
    logic [9:0]  sum_f;
    logic signed [9:0] sum_d;
    logic        bad;

    logic        ci;                     // 0: code 256, 1: code 768
    logic [2:0]  k;                      // unsaturated readings in a row
    logic [3:0]  reads;
    logic [1:0]  shifts;
    logic [2:0]  skip;
    logic        redo, redone, pre, dir_short;   // one restart with a period's shift
    logic signed [19:0] e_a, e_1, e_2, e_4;
    logic signed [21:0] slope [2];       // SQ12.10 LSB a cycle
    logic        slope_ok [2];
    logic signed [22:0] ds;
    logic [23:0] ds_den;
    logic        lone;                   // one slope read, the other from G_NOMINAL
    logic [13:0] rest;
    logic [5:0]  bands;

    // dividers
    logic        div_d0_start, div_gain_start;
    logic [35:0] d0_num;
    logic [11:0] d0_q;
    logic        d0_done;
    logic [47:0] beta_num, g_num;
    logic [23:0] beta_q, g_q, g_den;
    logic        beta_done, g_done, beta_ready, g_ready;
    logic signed [21:0] s_abs;

    assign ds_den   = ds[23-1] ? 24'd0 : 24'(ds);
    assign s_abs    = slope[0][21] ? -slope[0] : slope[0];
    assign d0_num   = 36'(s_abs) << 9;
    assign beta_num = 48'(K_Q16) << 23;
    assign g_num    = 48'(ds_den) << 21;
    assign g_den    = 24'(n_div) * 24'(r_tdc);

    divider #(.QW(12), .DW(24)) u_div_d0 (
        .clk, .rst_n, .start (div_d0_start), .num (d0_num), .den (ds_den), .q (d0_q), .done (d0_done));
    divider #(.QW(24), .DW(24)) u_div_beta (
        .clk, .rst_n, .start (div_gain_start), .num (beta_num), .den (ds_den), .q (beta_q),
        .done (beta_done));
    divider #(.QW(24), .DW(24)) u_div_g (
        .clk, .rst_n, .start (div_gain_start), .num (g_num), .den (g_den), .q (g_q), .done (g_done));

    // R in UQ5.8 from 16 differences, r in UQ12.8 from 16 periods less the bias of 3
    logic [12:0] r_cf_new;
    logic [23:0] period_sum;
    logic [19:0] r_new;
    assign r_cf_new   = 13'($unsigned(sum_d)) << 4;
    assign period_sum = 24'(sum_j) * 24'(r_cf_new) + (24'(sum_f) << 8);
    assign r_new      = 20'(period_sum >> 4) - 20'd768;

    // D0 from the two slopes, signed, before clamping to the code range
    logic signed [13:0] d0_full;
    assign d0_full = slope[0][21] ? 14'sd256 - $signed({2'b00, d0_q}) : 14'sd256 + $signed({2'b00, d0_q});

    logic signed [13:0] d0_off;
    logic [13:0]        d0_dist;
    assign d0_off  = d0_full - 14'sd512;
    assign d0_dist = d0_off[13] ? 14'(-d0_off) : 14'(d0_off);

    // slope difference s1 - s2 = 512 N g r at the nominal g, SQ12.10 from N r in UQ12.8
    logic [35:0]        ds_product;
    logic signed [22:0] ds_nominal;
    logic [9:0]         codes_per_band;
    assign ds_product     = 36'(g_den) * 36'(G_NOMINAL);
    assign ds_nominal     = 23'(ds_product >> 14);
    assign codes_per_band = 10'(CODES_N) * 10'(n_div);

    logic [5:0] bands_moved;
    assign bands_moved = (bands == 6'd0) ? 6'd1 : bands;

    // replacement pair, up from the lower eight pairs and down from the upper eight
    logic [9:0] replace_step, replace_code;
    assign replace_step = {2'b00, n_div, 3'd4};
    assign replace_code = clean[3] ? code - replace_step : code + replace_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE; due <= 1'b0; second <= 1'b0; clean <= '0; drops <= '0;
            j_prev <= '0; f_prev <= '0; sum_j <= '0; sum_f <= '0;
            sum_d <= '0; bad <= 1'b0; ci <= 1'b0; k <= '0; reads <= '0; shifts <= '0;
            skip <= '0; redo <= 1'b0; redone <= 1'b0; pre <= 1'b0; dir_short <= 1'b0;
            e_a <= '0; e_1 <= '0; e_2 <= '0; e_4 <= '0;
            slope[0] <= '0; slope[1] <= '0; slope_ok[0] <= 1'b0; slope_ok[1] <= 1'b0;
            ds <= '0; lone <= 1'b0; rest <= '0; bands <= '0;
            div_d0_start <= 1'b0; div_gain_start <= 1'b0;
            beta_ready <= 1'b0; g_ready <= 1'b0;
            code <= 10'd512; cal <= 1'b0; arm_cycle <= 1'b0; tap_prev <= 1'b0;
            div_rst <= 1'b0; shorten <= 1'b0; lengthen <= 1'b0; done <= 1'b0; fail <= 1'b0;
            r_cf <= 13'd2048; r_tdc <= 20'h06E00; d0 <= 10'd512; jump <= '0;
            beta <= '0; alpha <= '0; g <= '0;
        end else begin
            done           <= 1'b0;
            div_rst        <= 1'b0;
            shorten        <= 1'b0;
            lengthen       <= 1'b0;
            div_d0_start   <= 1'b0;
            div_gain_start <= 1'b0;

            if (abort) begin
                cal       <= 1'b0;
                arm_cycle <= 1'b0;
                tap_prev  <= 1'b0;
                step      <= IDLE;
            end else case (step)
                IDLE: begin
                    if (start_tdc) begin
                        due <= 1'b0; second <= 1'b0; clean <= '0; drops <= '0;
                        sum_j <= '0; sum_f <= '0; sum_d <= '0; bad <= 1'b0;
                        fail <= 1'b0;
                        cal <= 1'b1; code <= 10'd32; tap_prev <= 1'b0; arm_cycle <= 1'b1;
                        step <= T_SLOT;
                    end else if (start_dco) begin
                        ci <= 1'b0; fail <= 1'b0; jump <= '0; lone <= 1'b0;
                        slope_ok[0] <= 1'b0; slope_ok[1] <= 1'b0;
                        step <= D_START;
                    end else if (start_gains) begin
                        div_gain_start <= 1'b1;
                        beta_ready <= 1'b0; g_ready <= 1'b0;
                        step <= G_DIV;
                    end
                end

                // ---- TDC_NORM: pairs of two-cycle slots, a reading in each slot's second ---
                // Pair k of the 16 reads at code 32 + 64 k, first at tap j+m, then at
                // tap_prev. Only clean pairs are summed.
                T_SLOT: begin
                    due <= !due;
                    if (!due) begin
                        arm_cycle <= 1'b0;
                    end else if (!second) begin
                        j_prev    <= j;
                        f_prev    <= f;
                        if (j == 6'd40 || f == 5'd0 || f >= 5'd24) bad <= 1'b1;
                        second    <= 1'b1;
                        tap_prev  <= 1'b1;
                        arm_cycle <= 1'b1;
                    end else if (j != j_prev) begin
                        // straddling pair
                        second   <= 1'b0;
                        tap_prev <= 1'b0;
                        if (drops == 3'(REPLACE)) begin
                            bad  <= 1'b1;
                            cal  <= 1'b0;
                            step <= T_END;
                        end else begin
                            drops     <= drops + 3'd1;
                            code      <= replace_code;
                            arm_cycle <= 1'b1;
                        end
                    end else begin
                        sum_j  <= sum_j + 10'(j_prev);
                        sum_f  <= sum_f + 10'(f_prev);
                        sum_d  <= sum_d + 10'($signed({1'b0, f})) - 10'($signed({1'b0, f_prev}));
                        if (f <= f_prev || f >= 5'd24) bad <= 1'b1;
                        second   <= 1'b0;
                        tap_prev <= 1'b0;
                        clean    <= clean + 4'd1;
                        if (clean == 4'(PAIRS - 1)) begin
                            cal  <= 1'b0;
                            step <= T_END;
                        end else begin
                            code      <= 10'd32 + {clean + 4'd1, 6'd0};
                            arm_cycle <= 1'b1;
                        end
                    end
                end

                // R = mean difference, r = mean period of the first-tap readings
                T_END: begin
                    r_cf  <= r_cf_new;
                    r_tdc <= r_new;
                    fail  <= bad || sum_d < 10'sd64 || sum_d > 10'sd256
                             || r_new < 20'd10240 || r_new > 20'd102400;
                    step  <= D_END;
                end

                // ---- DCO_NORM: phase slope at codes 256 and 768 ---------------------------
                D_START: begin
                    code    <= ci ? 10'd768 : 10'd256;
                    div_rst <= 1'b1;
                    k <= '0; reads <= '0; shifts <= '0;
                    skip    <= redo ? 3'd4 : 3'd2;
                    pre     <= redo;
                    redo    <= 1'b0;
                    redone  <= redo;
                    step    <= D_SKIP;
                end

                D_SKIP: begin
                    skip <= skip - 3'd1;
                    if (skip == 3'd1) step <= D_READ;
                    if (pre && skip == 3'd3) begin
                        pre      <= 1'b0;
                        shorten  <= dir_short;
                        lengthen <= !dir_short;
                    end
                end

                // A saturated reading before any slope sample moves the divider edge by one DCO
                // period towards zero, so that e drifts through the window; after two samples it
                // ends the slope. One right after a lone sample means a drift so fast (N = 10 at
                // ff: about 47 LSB a cycle at code 256) that a shift and its three waiting cycles
                // gain almost nothing, so the code's measurement starts again from the divider's
                // restart, with its first division one period shorter or longer.
                D_READ: begin
                    reads <= reads + 4'd1;
                    if (j <= J_SAT) begin
                        k <= k + 3'd1;
                        case (k)
                            3'd0: e_a <= e;
                            3'd1: e_1 <= e;
                            3'd2: e_2 <= e;
                            3'd4: e_4 <= e;
                            default: ;
                        endcase
                        if (k == 3'd4 || reads == 4'(READS - 1)) step <= D_SLOPE;
                    end else if (k == 3'd1 && !redone) begin
                        redo      <= 1'b1;
                        dir_short <= e > 0;
                        step      <= D_START;
                    end else if (k == 3'd0 && shifts != 2'(SHIFTS) && reads != 4'(READS - 1)) begin
                        shifts   <= shifts + 2'd1;
                        shorten  <= e > 0;
                        lengthen <= e <= 0;
                        skip     <= 3'd3;
                        step     <= D_SKIP;
                    end else begin
                        step <= D_SLOPE;
                    end
                end

                D_SLOPE: begin
                    slope_ok[ci] <= k >= 3'd2;
                    if (k >= 3'd5)      slope[ci] <= 22'(e_4 - e_a);
                    else if (k >= 3'd3) slope[ci] <= 22'(e_2 - e_a) <<< 1;
                    else                slope[ci] <= 22'(e_1 - e_a) <<< 2;
                    if (!ci) begin
                        ci   <= 1'b1;
                        step <= D_START;
                    end else begin
                        step <= D_CHECK;
                    end
                end

                D_CHECK: begin
                    ds <= 23'(slope[0]) - 23'(slope[1]);
                    if (slope_ok[0] && slope_ok[1]) begin
                        if (slope[0] <= slope[1]) begin
                            fail <= 1'b1;           // g <= 0
                            step <= D_END;
                        end else begin
                            div_d0_start <= 1'b1;
                            step <= D_DIV;
                        end
                    end else if (slope_ok[1] && slope[1] > 0) begin
                        // slow at 3/4: D0 above the range
                        slope[0]     <= slope[1] + 22'(ds_nominal);
                        ds           <= ds_nominal;
                        lone         <= 1'b1;
                        div_d0_start <= 1'b1;
                        step         <= D_DIV;
                    end else if (slope_ok[0] && slope[0] < 0) begin
                        // fast at 1/4: D0 below the range
                        slope[1]     <= slope[0] - 22'(ds_nominal);
                        ds           <= ds_nominal;
                        lone         <= 1'b1;
                        div_d0_start <= 1'b1;
                        step         <= D_DIV;
                    end else begin
                        fail <= 1'b1;
                        step <= D_END;
                    end
                end

                // A D0 from a lone slope moves the band even inside 10..90 %, because g
                // was not measured there and the gains would come from the nominal one.
                D_DIV: if (d0_done) begin
                    if (d0_full < 14'sd0)        d0 <= 10'd0;
                    else if (d0_full > 14'sd1023) d0 <= 10'd1023;
                    else                          d0 <= d0_full[9:0];
                    if (lone || d0_full > D0_HIGH || d0_full < D0_LOW) begin
                        rest  <= d0_dist + 14'(codes_per_band >> 1);
                        bands <= '0;
                        step  <= D_BANDS;
                    end else begin
                        step <= D_END;
                    end
                end

                // bands = round(|D0 - 512| / codes_per_band), at least one
                D_BANDS: begin
                    if (rest >= 14'(codes_per_band) && bands != 6'd63) begin
                        rest  <= rest - 14'(codes_per_band);
                        bands <= bands + 6'd1;
                    end else begin
                        if (d0_off[13]) jump <= 7'($signed({1'b0, bands_moved}));
                        else            jump <= -7'($signed({1'b0, bands_moved}));
                        step <= D_END;
                    end
                end

                D_END: begin
                    done <= 1'b1;
                    step <= IDLE;
                end

                // ---- gains ----------------------------------------------------------------
                G_DIV: begin
                    if (beta_done) begin
                        beta       <= beta_q;
                        alpha      <= beta_q >> 6;
                        beta_ready <= 1'b1;
                    end
                    if (g_done) begin
                        g       <= {8'd0, g_q};
                        g_ready <= 1'b1;
                    end
                    if ((beta_ready || beta_done) && (g_ready || g_done)) begin
                        done <= 1'b1;
                        step <= IDLE;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end
endmodule
