// ============================================================================================
// lock_detect.sv: lock and loss of lock from the phase error
// ============================================================================================
`timescale 1ps/1ps
module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,      // ACQUIRE or LOCKED
    input  logic               locked,      // LOCKED: rails and far errors count
    input  logic signed [19:0] e,           // SQ12.8
    input  logic [9:0]         fine,
    output logic               lock,        // |e| <= 8 LSB for 16 cycles
    output logic               lol          // |e| > 32 LSB for 4 cycles, or a rail
);
    localparam logic signed [19:0] E_LOCK = 20'sd2048;   // 8 LSB
    localparam logic signed [19:0] E_LOST = 20'sd8192;   // 32 LSB

    logic [4:0] in_count;
    logic [2:0] out_count;
    logic       near, far, rail;

    assign near = e <= E_LOCK && e >= -E_LOCK;
    assign far = e > E_LOST || e < -E_LOST;
    assign rail  = fine == 10'd0 || fine == 10'd1023;
    assign lock  = in_count == 5'd16;
    assign lol   = locked && (out_count == 3'd4 || rail);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_count  <= '0;
            out_count <= '0;
        end else if (!active) begin
            in_count  <= '0;
            out_count <= '0;
        end else begin
            if (!near)      in_count <= '0;
            else if (!lock)  in_count <= in_count + 5'd1;

            if (!far)                  out_count <= '0;
            else if (out_count != 3'd4)  out_count <= out_count + 3'd1;
        end
    end
endmodule
