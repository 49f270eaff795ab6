// tb_latency: loop_core timing. A TDC reading that is valid only from 1.3 ns to 2.2 ns of
// reference cycle k (as the analog side gives it: settled <= 1.5 ns after the later edge,
// cleared about 200 ps after the falling ref edge) must move the fine code at the rising
// edge that starts cycle k+1, and not before nor at k+2.
`timescale 1ps/1ps
module tb_latency;
    logic        clk_ref = 0, rst_n = 0, lead = 0, load = 0;
    logic [39:0] q_c = '0;
    logic [23:0] q_f = '0;
    logic [12:0] r_cf;
    logic [23:0] beta, alpha;
    logic [9:0]  preset, fine;
    integer      errors = 0;
    integer      cyc = -1;

    loop_core dut (.clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset (20'sd0), .beta,
                   .alpha, .preset, .load, .fine);

    // ref rises at 4 ns * n
    always begin
        clk_ref = 1; #2000; clk_ref = 0; #2000;
    end
    always @(posedge clk_ref) if (rst_n) cyc <= cyc + 1;

    // the TDC of cycle n: the reading (lead, j, f) from 1.3 ns to 2.2 ns, zeros otherwise
    logic        rd_lead [0:63];
    integer      rd_j [0:63], rd_f [0:63];
    always @(posedge clk_ref) begin
        integer n;
        n = rst_n ? cyc + 1 : -1;   // the cycle this edge starts, -1 in reset
        #1300;
        if (n >= 0 && n < 64) begin
            lead = rd_lead[n];
            q_c  = (rd_j[n] >= 40) ? '1 : ((40'd1 << rd_j[n]) - 1);
            q_f  = (rd_f[n] >= 24) ? '1 : ((24'd1 << rd_f[n]) - 1);
        end
        #900;
        lead = 0; q_c = '0; q_f = '0;
    end

    integer codes [0:63];
    // the code during cycle n, sampled 1 ns after the rising edge that starts it
    always @(posedge clk_ref) begin
        integer n;
        n = rst_n ? cyc + 1 : -1;   // the cycle this edge starts, -1 in reset
        #1000;
        if (n >= 0 && n < 64) codes[n] = fine;
    end

    initial begin
        r_cf = 13'd2112;            // R = 8.25
        beta = 24'd1048576;         // 1 code/LSB
        alpha = 24'd0;              // proportional only: the move is one cycle wide
        preset = 10'd500;
        for (int n = 0; n < 64; n++) begin
            rd_lead[n] = 0; rd_j[n] = 0; rd_f[n] = 3;   // zero error
        end
        rd_lead[10] = 1; rd_j[10] = 2; rd_f[10] = 5;    // e = +18.5 in cycle 10
        rd_lead[20] = 0; rd_j[20] = 1; rd_f[20] = 3;    // e = -8.25 in cycle 20
        #5000 rst_n = 1;
        @(negedge clk_ref) load = 1;
        @(negedge clk_ref) load = 0;
        wait (cyc == 40);
        #3000;
        for (int n = 0; n < 40; n++) begin
            integer exp_code;
            exp_code = (n == 11) ? 519 : (n == 21) ? 492 : 500;   // 500 + 18.5 -> 518.5 -> 519
            if (codes[n] !== exp_code) begin
                errors++;
                $display("FAIL cycle %0d: fine %0d, expected %0d", n, codes[n], exp_code);
            end
        end
        if (errors == 0) $display("PASS tb_latency");
        else $display("FAILED tb_latency: %0d errors", errors);
        $finish;
    end

    // the fine code may change only at rising ref edges
    always @(fine) begin
        if (rst_n && $time > 0 && (clk_ref !== 1'b1 || ($time % 4000) != 0)) begin
            errors++;
            $display("FAIL fine changed at %0t ps, not at a rising ref edge", $time);
        end
    end
endmodule
