// ============================================================================================
// sequencer.sv: start-up, calibration, lock and relock
// ============================================================================================
// Every change of N, band or code that can speed the clock up, and every fall of en, is made
// only once START's count reaches GATE_WAIT, three reference cycles after oe fell, because the
// clock gate in outbuf retimes oe in the DCO's domain and closes only while ckv runs.
`timescale 1ps/1ps
module sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               soft_reset,
    input  logic               n_write,      // an accepted N write
    input  logic [4:0]         n_value,
    input  logic               cal_skip,
    input  logic               gear_off,
    input  logic [5:0]         ovr_band,
    input  logic [9:0]         ovr_d0,
    input  logic [12:0]        ovr_r_cf,
    input  logic [23:0]        ovr_beta,
    input  logic [23:0]        ovr_alpha,
    input  logic [19:0]        ovr_r,
    input  logic signed [19:0] e,
    input  logic [5:0]         j,
    input  logic [4:0]         f,
    input  logic [7:0]         count,
    input  logic [9:0]         fine,         // code in use, from the loop filter
    output logic [3:0]         state,
    output logic               en,
    output logic [5:0]         band,
    output logic               drive,        // fine from code_cmd, not from the loop filter
    output logic [9:0]         code_cmd,
    output logic               load,         // loop filter takes code_cmd
    output logic               cal,
    output logic               arm_cycle,
    output logic               tap_prev,
    output logic [4:0]         n,
    output logic               div_rst,
    output logic               oe,
    output logic               lock,
    output logic               lol_event,
    output logic               cal_fail,
    output logic [12:0]        r_cf,
    output logic [19:0]        r_tdc,
    output logic [31:0]        g,
    output logic [9:0]         d0,
    output logic [23:0]        beta,
    output logic [23:0]        alpha,
    output logic [15:0]        lock_time
);
    localparam logic [3:0] START = 4'd0, BAND = 4'd1, TDC_NORM = 4'd2, DCO_NORM = 4'd3,
                           ALIGN = 4'd4, ACQUIRE = 4'd5, LOCKED = 4'd6, FAIL = 4'd7;
    localparam int GATE_WAIT   = 2;
    localparam int GEAR_CYCLES = 32;
    localparam int ACQ_LIMIT   = 255;

    // ---- own registers --------------------------------------------------------------------
    logic [4:0]  n_active, n_pending;
    logic [7:0]  t;
    logic        confirm, retry, waiting, own_div_rst, own_shorten;
    logic [9:0]  code_own;
    logic [5:0]  band_own;
    logic signed [7:0] band_moved;
    logic [5:0]  band_jumped;
    logic        restart;

    // override values, taken as START passes so that a running loop never sees a write
    logic        held_skip;
    logic [9:0]  held_d0;
    logic [12:0] held_r_cf;
    logic [23:0] held_beta, held_alpha;
    logic [19:0] held_r;

    // ---- engines --------------------------------------------------------------------------
    logic        bs_start, bs_abort, bs_done, bs_div_rst, bs_tdc_step;
    logic [5:0]  bs_band;
    logic        nm_start_tdc, nm_start_dco, nm_start_gains, nm_abort, nm_done, nm_fail;
    logic        nm_cal, nm_arm, nm_tap, nm_div_rst, nm_shorten, nm_lengthen;
    logic [9:0]  nm_code, nm_d0;
    logic [12:0] nm_r_cf;
    logic [19:0] nm_r;
    logic signed [6:0] nm_jump;
    logic [23:0] nm_beta, nm_alpha;
    logic [31:0] nm_g;
    logic        ld_lock, ld_lol;

    band_search u_band (
        .clk, .rst_n, .start (bs_start), .abort (bs_abort), .count, .e, .j, .band (bs_band),
        .div_rst (bs_div_rst), .done (bs_done), .tdc_step (bs_tdc_step));

    normalise u_norm (
        .clk, .rst_n, .start_tdc (nm_start_tdc), .start_dco (nm_start_dco),
        .start_gains (nm_start_gains), .abort (nm_abort), .n_div (n_active), .e, .j, .f,
        .code (nm_code), .cal (nm_cal), .arm_cycle (nm_arm), .tap_prev (nm_tap),
        .div_rst (nm_div_rst), .shorten (nm_shorten), .lengthen (nm_lengthen), .done (nm_done),
        .fail (nm_fail), .r_cf (nm_r_cf), .r_tdc (nm_r), .d0 (nm_d0), .jump (nm_jump),
        .beta (nm_beta), .alpha (nm_alpha), .g (nm_g));

    lock_detect u_lock (
        .clk, .rst_n, .active (state == ACQUIRE || state == LOCKED), .locked (state == LOCKED),
        .e, .fine, .lock (ld_lock), .lol (ld_lol));

    // a jump stops at band 0 or 63
    assign band_moved  = $signed({2'b00, band_own}) + 8'(nm_jump);
    assign band_jumped = band_moved < 0 ? 6'd0 : band_moved > 63 ? 6'd63 : band_moved[5:0];

    // An engine runs only in the states that own it and is sent back to IDLE on the edge that
    // leaves them, so a search cut short by an N write never finishes under the new N.
    assign restart  = n_write || soft_reset || (!enable && state != START);
    assign bs_abort = restart || state != BAND;
    assign nm_abort = restart || !(state == TDC_NORM || state == DCO_NORM || state == ALIGN);

    // outputs of the engine in charge, and only in its own states
    assign cal       = state == TDC_NORM && nm_cal;
    assign arm_cycle = state == TDC_NORM && nm_arm;
    assign tap_prev  = state == TDC_NORM && nm_tap;
    assign div_rst   = own_div_rst | (state == BAND && bs_div_rst)
                       | (state == DCO_NORM && nm_div_rst);
    // an engine's outputs count from the cycle after its start strobe
    assign band      = (state == BAND && !bs_start) ? bs_band : band_own;
    assign code_cmd  = ((state == TDC_NORM || state == DCO_NORM) && !nm_start_tdc && !nm_start_dco)
                       ? nm_code : code_own;
    assign drive     = state != ALIGN && state != ACQUIRE && state != LOCKED;
    assign load      = state != ACQUIRE && state != LOCKED;
    assign lock      = state == LOCKED;
    assign cal_fail  = state == FAIL;

    // the divide ratio, one period shorter or longer on request
    always_comb begin
        n = n_active;
        if (own_shorten || (state == DCO_NORM && nm_shorten)) n = n_active - 5'd1;
        else if (state == DCO_NORM && nm_lengthen)          n = n_active + 5'd1;
    end

    // loop gains in use: the acquisition gear doubles beta and takes alpha = beta / 8
    logic [23:0] beta_n, alpha_n;
    logic        gear;
    assign beta_n  = held_skip ? held_beta : nm_beta;
    assign alpha_n = held_skip ? held_alpha : nm_alpha;
    assign r_cf    = held_skip ? held_r_cf : nm_r_cf;
    assign r_tdc   = held_skip ? held_r : nm_r;
    assign g       = held_skip ? 32'd0 : nm_g;
    assign d0      = held_skip ? held_d0 : nm_d0;
    assign beta    = gear ? (beta_n[23] ? 24'hFFFFFF : beta_n << 1) : beta_n;
    assign alpha   = gear ? (alpha_n[23:21] != 3'd0 ? 24'hFFFFFF : alpha_n << 3) : alpha_n;
    assign gear    = state == ACQUIRE && !gear_off && t < 8'(GEAR_CYCLES);

    // ---- states ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START; t <= '0; n_active <= 5'd16; n_pending <= 5'd16;
            confirm <= 1'b0; retry <= 1'b0; waiting <= 1'b0; own_div_rst <= 1'b1;
            own_shorten <= 1'b0; code_own <= 10'd512; band_own <= 6'd32; oe <= 1'b0; en <= 1'b0;
            lol_event <= 1'b0; lock_time <= '0;
            held_skip <= 1'b0; held_d0 <= '0; held_r_cf <= '0; held_beta <= '0; held_alpha <= '0;
            held_r <= '0;
            bs_start <= 1'b0; nm_start_tdc <= 1'b0; nm_start_dco <= 1'b0; nm_start_gains <= 1'b0;
        end else begin
            bs_start       <= 1'b0;
            nm_start_tdc   <= 1'b0;
            nm_start_dco   <= 1'b0;
            nm_start_gains <= 1'b0;
            own_div_rst    <= 1'b0;
            own_shorten    <= 1'b0;
            lol_event      <= 1'b0;
            if (t != 8'hFF) t <= t + 8'd1;
            if (state != START && state != LOCKED && state != FAIL && lock_time != 16'hFFFF)
                lock_time <= lock_time + 16'd1;

            if (restart) begin
                // oe falls now; n, band and code wait in START
                if (n_write) n_pending <= n_value;
                oe       <= 1'b0;
                code_own <= fine;
                band_own <= band;
                retry    <= 1'b0;
                state    <= START;
                t        <= '0;
            end else begin
                case (state)
                    // held while disabled, en falling at the gate's wait; en and the count
                    // start again with enable
                    START: begin
                        oe <= 1'b0;
                        if (!enable) begin
                            if (t >= 8'(GATE_WAIT)) en <= 1'b0;
                        end else if (!en) begin
                            en <= 1'b1;
                            t  <= '0;
                        end else begin
                            if (t == 8'(GATE_WAIT)) begin
                                n_active    <= n_pending;
                                band_own    <= cal_skip ? ovr_band : 6'd32;
                                code_own    <= 10'd512;
                                own_div_rst <= 1'b1;
                                confirm     <= 1'b0;
                                lock_time   <= '0;
                                held_skip   <= cal_skip;
                                held_d0     <= ovr_d0;
                                held_r_cf   <= ovr_r_cf;
                                held_beta   <= ovr_beta;
                                held_alpha  <= ovr_alpha;
                                held_r      <= ovr_r;
                            end
                            if (t == 8'(GATE_WAIT + 1)) begin
                                t <= '0;
                                if (held_skip) begin
                                    code_own <= held_d0;
                                    waiting  <= 1'b0;
                                    state    <= ALIGN;
                                end else begin
                                    bs_start <= 1'b1;
                                    state    <= BAND;
                                end
                            end
                        end
                    end

                    // band 0 and 63 included, DCO_NORM judges the band
                    BAND: if (bs_done) begin
                        band_own     <= bs_band;
                        nm_start_tdc <= 1'b1;
                        state        <= TDC_NORM;
                    end

                    TDC_NORM: if (nm_done) begin
                        if (nm_fail) begin
                            state <= FAIL;
                        end else begin
                            nm_start_dco <= 1'b1;
                            state        <= DCO_NORM;
                        end
                    end

                    // A D0 outside 10..90 % moves the band once and is measured again. A jump
                    // stops at band 0 or 63, where the confirmation may measure the same band.
                    DCO_NORM: if (nm_done) begin
                        code_own <= nm_d0;
                        if (nm_fail) begin
                            state <= FAIL;
                        end else if (nm_jump != 0) begin
                            if (confirm) begin
                                state <= FAIL;
                            end else begin
                                band_own     <= band_jumped;
                                confirm      <= 1'b1;
                                nm_start_dco <= 1'b1;
                            end
                        end else begin
                            nm_start_gains <= 1'b1;
                            waiting        <= 1'b1;
                            t              <= '0;
                            state          <= ALIGN;
                        end
                    end

                    // gains, then a divider restart; a first error over r/2 takes one
                    // period off the divider so the start error is at most half a period
                    ALIGN: begin
                        if (waiting) begin
                            t <= '0;
                            if (nm_done) waiting <= 1'b0;
                        end else begin
                            if (t == 8'd0) own_div_rst <= 1'b1;
                            if (t == 8'd4) begin
                                if (e > $signed({1'b0, r_tdc[19:1]})) own_shorten <= 1'b1;
                                else t <= 8'd8;
                            end
                            if (t == 8'd8) begin
                                t     <= '0;
                                state <= ACQUIRE;
                            end
                        end
                    end

                    ACQUIRE: begin
                        if (ld_lock) begin
                            oe    <= 1'b1;
                            retry <= 1'b0;
                            state <= LOCKED;
                        end else if (t == 8'(ACQ_LIMIT)) begin
                            if (retry) begin
                                state <= FAIL;
                            end else begin
                                retry <= 1'b1;
                                state <= START;
                                t     <= '0;
                            end
                        end
                    end

                    LOCKED: if (ld_lol) begin
                        oe        <= 1'b0;
                        lol_event <= 1'b1;
                        code_own  <= fine;
                        state     <= START;
                        t         <= '0;
                    end

                    FAIL: begin
                        oe       <= 1'b0;
                        band_own <= 6'd32;
                        code_own <= 10'd512;
                    end

                    default: state <= FAIL;
                endcase
            end
        end
    end
endmodule
