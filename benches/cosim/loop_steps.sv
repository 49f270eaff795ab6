// ============================================================================================
// loop_steps.sv: the loop's logic replayed over a run's TDC readings
// ============================================================================================
// The loop bench's settling run converts one reference cycle at a time on transistors; this
// bench then runs loop_core over every reading so far, with the timing that loop_cosim gives it
// in a continuous run, and writes the code each reading sets.
// Settings as loop_cosim (+r_cf, +beta, +alpha, +preset, +offset), plus +readings=<file> with one
// line "lead q_c q_f" a cycle (q_c and q_f as hex) and +out=<file>. A bad setting or line writes
// "# ERROR" to the out file and ends the run.
`timescale 1ps/1ps
module loop_steps;
    logic        clk_ref = 1'b0, rst_n = 1'b0, lead = 1'b0, load = 1'b0;
    logic [39:0] q_c = '0;
    logic [23:0] q_f = 24'h000007;
    logic [12:0] r_cf;
    logic [23:0] beta, alpha;
    logic [9:0]  preset, fine;
    logic signed [19:0] offset;
    real         r_cf_r, beta_r, alpha_r, offset_r;
    integer      preset_i, fd_in, fd_out, n, k, nread, lead_i;
    string       in_name, out_name;
    logic [39:0] rd_c [0:255];
    logic [23:0] rd_f [0:255];
    logic        rd_l [0:255];

    loop_core u_core (.clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset, .beta, .alpha, .preset,
                      .load, .fine);

    task automatic fail(input string msg);
        if (fd_out != 0) $fdisplay(fd_out, "# ERROR %s", msg);
        $display("loop_steps: ERROR %s", msg);
        $finish;
    endtask

    initial begin
        fd_out = 0;
        if (!$value$plusargs("out=%s", out_name)) begin
            $display("loop_steps: ERROR no +out=<file>");
            $finish;
        end
        fd_out = $fopen(out_name, "w");
        if (!$value$plusargs("r_cf=%f", r_cf_r)) fail("r_cf not given");
        if (!$value$plusargs("beta=%f", beta_r)) fail("beta not given");
        if (!$value$plusargs("alpha=%f", alpha_r)) fail("alpha not given");
        if (!$value$plusargs("preset=%d", preset_i)) fail("preset not given");
        if (!$value$plusargs("offset=%f", offset_r)) fail("offset not given");
        if (!$value$plusargs("readings=%s", in_name)) fail("readings not given");
        if (!(r_cf_r > 0.0 && r_cf_r * 256.0 + 0.5 < 8192.0)) fail("r_cf out of range");
        if (!(beta_r >= 0.0 && beta_r * 1048576.0 + 0.5 < 16777216.0)) fail("beta out of range");
        if (!(alpha_r >= 0.0 && alpha_r * 1048576.0 + 0.5 < 16777216.0)) fail("alpha out of range");
        if (preset_i < 0 || preset_i > 1023) fail("preset out of range");
        if (!(offset_r > -512.0 && offset_r < 512.0)) fail("offset out of range");
        r_cf   = 13'($rtoi(r_cf_r * 256.0 + 0.5));
        beta   = 24'($rtoi(beta_r * 1048576.0 + 0.5));
        alpha  = 24'($rtoi(alpha_r * 1048576.0 + 0.5));
        preset = 10'(preset_i);
        offset = 20'($rtoi(offset_r * 256.0 + (offset_r < 0.0 ? -0.5 : 0.5)));

        // readings
        fd_in = $fopen(in_name, "r");
        if (fd_in == 0) fail({"cannot open ", in_name});
        n = 0;
        while (!$feof(fd_in) && n < 256) begin
            nread = $fscanf(fd_in, "%d %h %h\n", lead_i, rd_c[n], rd_f[n]);
            if (nread == 3) begin
                if ($isunknown({rd_c[n], rd_f[n]}) || lead_i < 0 || lead_i > 1)
                    fail($sformatf("reading %0d not understood", n));
                rd_l[n] = lead_i[0];
                n++;
            end else if (nread > 0) fail($sformatf("reading %0d not understood", n));
            else break;
        end
        $fclose(fd_in);
        if (n == 0) fail("no reading");

        // reset, then one rising edge that loads the preset (cycle 0)
        #1000 rst_n = 1'b1;
        load = 1'b1;
        for (k = 0; k < n; k++) begin
            #1000 clk_ref = 1'b1;
            #1 load = 1'b0;
            // the reading of cycle k, registered on its falling edge
            #1299 lead = rd_l[k]; q_c = rd_c[k]; q_f = rd_f[k];
            #700 clk_ref = 1'b0;
            #1 $fdisplay(fd_out, "%0d %.6f", k, $itor(u_core.e) / 256.0);
            #999;
        end
        #1000 clk_ref = 1'b1;
        #1 $fdisplay(fd_out, "code %0d", fine);
        $fclose(fd_out);
        $finish;
    end
endmodule
