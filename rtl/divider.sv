// ============================================================================================
// divider.sv: sequential unsigned divider, two quotient bits a cycle
// ============================================================================================
`timescale 1ps/1ps
module divider #(
    parameter int QW = 24,                 // quotient bits, even
    parameter int DW = 24                  // divisor bits
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [QW+DW-1:0]   num,
    input  logic [DW-1:0]      den,
    output logic [QW-1:0]      q,          // floor(num / den), all ones on overflow
    output logic               done
);
    localparam int STEPS = (QW + 1) / 2;

    logic [DW:0]      rem;
    logic [QW-1:0]    low;                 // dividend bits still to shift in
    logic [$clog2(STEPS+1)-1:0] left;
    logic             busy;

    // two restoring steps
    logic [DW:0]   r1, r2;
    logic          b1, b2;
    always_comb begin
        r1 = {rem[DW-1:0], low[QW-1]};
        b1 = r1 >= {1'b0, den};
        if (b1) r1 = r1 - {1'b0, den};
        r2 = {r1[DW-1:0], low[QW-2]};
        b2 = r2 >= {1'b0, den};
        if (b2) r2 = r2 - {1'b0, den};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem <= '0; low <= '0; q <= '0; left <= '0; busy <= 1'b0; done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                // a zero divisor or a quotient wider than QW saturates
                if (den == '0 || num[QW+DW-1:QW] >= den) begin
                    q    <= '1;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    rem  <= {1'b0, num[QW+DW-1:QW]};
                    low  <= num[QW-1:0];
                    q    <= '0;
                    left <= STEPS[$bits(left)-1:0];
                    busy <= 1'b1;
                end
            end else if (busy) begin
                rem  <= r2;
                low  <= {low[QW-3:0], 2'b00};
                q    <= {q[QW-3:0], b1, b2};
                left <= left - 1'b1;
                if (left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
