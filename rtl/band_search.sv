// ============================================================================================
// band_search.sv: binary band search by divider counts and the TDC
// ============================================================================================
// Band up is frequency down. A count within one of W can be wrong by a band step either way,
// so it is not trusted: the divider is restarted on a reference edge and the sign of the phase
// drift over three readings decides. A saturated reading is used for its sign only.
//
// Six slow decisions end on band 0 and six fast ones on band 63, neither of which the search
// has run. The search itself never fails, because DCO_NORM measures the band it ends on and
// moves it, or fails, by its D0.
`timescale 1ps/1ps
module band_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,        // back to IDLE, strobes low
    input  logic [7:0]         count,        // divider edges, reference domain
    input  logic signed [19:0] e,            // SQ12.8, reading of the cycle just ended
    input  logic [5:0]         j,
    output logic [5:0]         band,
    output logic               div_rst,
    output logic               done,
    output logic               tdc_step      // the last decision was the TDC's
);
    localparam int          W        = 16;
    localparam int          SETTLE   = 2;
    localparam logic [5:0]  J_SAT    = 6'd25;          // 0.8 of a 32-cell range
    localparam logic signed [19:0] E_SAT = 20'sh40000; // a saturated reading, 1024 LSB

    typedef enum logic [2:0] {IDLE, SETTLING, WINDOW, RESTART, SKIP, READ, DECIDE} step_t;
    step_t       step;
    logic [4:0]  t;
    logic [2:0]  bit_index;
    logic [5:0]  result;
    logic [7:0]  c0;
    logic        fast;
    logic signed [19:0] e_first, e_read;
    logic [7:0]  diff;

    assign diff   = count - c0;
    assign e_read = (j > J_SAT) ? (e > 0 ? E_SAT : -E_SAT) : e;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE; t <= '0; bit_index <= '0; result <= '0; band <= 6'd32; c0 <= '0;
            fast <= 1'b0; e_first <= '0;
            div_rst <= 1'b0; done <= 1'b0; tdc_step <= 1'b0;
        end else begin
            done    <= 1'b0;
            div_rst <= 1'b0;
            // A start is taken in any step, so that a new N always runs a whole search.
            if (abort) begin
                step <= IDLE;
            end else if (start) begin
                result    <= '0;
                bit_index <= 3'd5;
                band      <= 6'd32;
                t         <= '0;
                step      <= SETTLING;
            end else case (step)
                IDLE: ;

                // band settled and the count's synchroniser flushed
                SETTLING: begin
                    t <= t + 5'd1;
                    if (t == 5'(SETTLE - 1)) begin
                        c0   <= count;
                        t    <= '0;
                        step <= WINDOW;
                    end
                end

                WINDOW: begin
                    t <= t + 5'd1;
                    if (t == 5'(W - 1)) begin
                        tdc_step <= 1'b0;
                        if (diff >= 8'(W + 2)) begin
                            fast <= 1'b1;
                            step <= DECIDE;
                        end else if (diff <= 8'(W - 2)) begin
                            fast <= 1'b0;
                            step <= DECIDE;
                        end else begin
                            div_rst <= 1'b1;
                            step    <= RESTART;
                        end
                    end
                end

                // divider released on this edge, first edge one cycle later, read a cycle on
                RESTART: begin
                    t    <= '0;
                    step <= SKIP;
                end

                SKIP: begin
                    t <= t + 5'd1;
                    if (t == 5'd1) begin
                        t    <= '0;
                        step <= READ;
                    end
                end

                READ: begin
                    t <= t + 5'd1;
                    if (t == 5'd0) e_first <= e_read;
                    if (t == 5'd2) begin
                        fast     <= e_read < e_first || (e_read == e_first && e_read <= 0);
                        tdc_step <= 1'b1;
                        step     <= DECIDE;
                    end
                end

                DECIDE: begin
                    if (fast) result[bit_index] <= 1'b1;
                    if (bit_index == 3'd0) begin
                        band <= fast ? (result | 6'd1) : result;
                        done <= 1'b1;
                        step <= IDLE;
                    end else begin
                        band      <= (fast ? (result | (6'd1 << bit_index)) : result)
                                     | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        t         <= '0;
                        step      <= SETTLING;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end
endmodule
