// ============================================================================================
// div_counter.sv: divider edge count crossed to the reference domain
// ============================================================================================
// The count is kept in Gray code in the divider's domain, so the two reference flops can only
// ever catch a value one edge old or new. The divider's clock stops while div_rst is high,
// so the counter is reset by rst_n alone and its release needs no synchroniser.
`timescale 1ps/1ps
module div_counter (
    input  logic       clk_div,
    input  logic       clk_ref,
    input  logic       rst_n,
    output logic [7:0] count           // divider rising edges, binary, reference domain
);
    // divider domain
    logic [7:0] bin, gray;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin + 8'd1;
            gray <= (bin + 8'd1) ^ ((bin + 8'd1) >> 1);
        end
    end

    // reference domain
    logic [7:0] sync1, sync2;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= gray;
            sync2 <= sync1;
        end
    end

    always_comb begin
        count[7] = sync2[7];
        for (int i = 6; i >= 0; i--) count[i] = count[i+1] ^ sync2[i];
    end
endmodule
