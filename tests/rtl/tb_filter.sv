// tb_filter: loop_filter step response (proportional kick, then the alpha ramp), a
// realistic alpha of 0.002 codes/LSB, clamp and integrator hold at both rails, load.
// The expected codes come from a real-valued model of the equations:
//   code(k+1) = clamp(floor(I(k) + beta*e(k) + 0.5)), I(k+1) = I(k) + alpha*e(k) unless held.
`timescale 1ps/1ps
module tb_filter;
    logic               clk = 0, rst_n = 0, load = 0;
    logic [9:0]         preset = '0;
    logic               lead = 0;
    logic [5:0]         j = '0;
    logic [4:0]         f = 5'd3;
    logic signed [19:0] e = '0;
    logic [12:0]        r_cf = 13'd128;      // R = 0.5
    logic signed [19:0] offset = '0;
    logic [23:0]        beta = '0, alpha = '0;
    logic [9:0]         code;
    integer             errors = 0;

    loop_filter dut (.clk, .rst_n, .load, .preset, .lead, .j, .f, .e, .r_cf, .offset, .beta,
                     .alpha, .code);

    always #2000 clk = ~clk;   // 250 MHz

    function automatic logic [23:0] gain(input real g);
        gain = 24'($rtoi(g * 1048576.0 + 0.5));
    endfunction
    function automatic real integ_r();
        integ_r = $itor(dut.integ) / 1048576.0;
    endfunction

    // the reading that decodes to ex at R = 0.5 (a multiple of 0.5 LSB up to 21), and its e
    task automatic set_error(input real ex);
        real magnitude;
        magnitude = ex < 0 ? -ex : ex;
        lead = ex >= 0;
        j    = 6'($rtoi(magnitude * 2.0) % 2);
        f    = 5'($rtoi(magnitude) + 3);
        e    = 20'($rtoi(ex * 256.0 + (ex >= 0 ? 0.5 : -0.5)));
    endtask

    // one rising edge with error ex (LSBs) applied in the cycle before it
    task automatic step(input real ex);
        @(negedge clk);
        set_error(ex);
        @(posedge clk);
        #100;
    endtask

    task automatic load_preset(input integer d0);
        @(negedge clk);
        preset = 10'(d0); load = 1; set_error(0.0);
        @(posedge clk);
        #100;
        load = 0;
        if (code !== 10'(d0) || integ_r() != d0) begin
            errors++;
            $display("FAIL load %0d: code %0d I %f", d0, code, integ_r());
        end
    endtask

    function automatic integer rnd_clamp(input real v);
        real r;
        r = $floor(v + 0.5);
        rnd_clamp = r > 1023.0 ? 1023 : (r < 0.0 ? 0 : $rtoi(r));
    endfunction

    real    b, a, im, bq, aq;
    integer exp_code, first, last;

    initial begin
        #3000 rst_n = 1;

        // A: step of e = +4 LSB, beta = 1/2, alpha = beta/64 (exact in the formats)
        b = 0.5; a = b / 64.0; beta = gain(b); alpha = gain(a);
        load_preset(400);
        im = 400.0;
        for (int k = 1; k <= 200; k++) begin
            step(4.0);
            exp_code = rnd_clamp(im + b * 4.0);
            im = im + a * 4.0;
            if (code !== 10'(exp_code) || integ_r() != im) begin
                errors++;
                $display("FAIL step+ k=%0d code %0d exp %0d I %f exp %f", k, code, exp_code, integ_r(), im);
            end
            if (k == 1 && code != 402) begin
                errors++;
                $display("FAIL kick: first code %0d, expected 400 + beta*e = 402", code);
            end
        end
        // the same downwards
        load_preset(400);
        im = 400.0;
        for (int k = 1; k <= 200; k++) begin
            step(-4.0);
            exp_code = rnd_clamp(im - b * 4.0);
            im = im - a * 4.0;
            if (code !== 10'(exp_code) || integ_r() != im) begin
                errors++;
                $display("FAIL step- k=%0d code %0d exp %0d I %f exp %f", k, code, exp_code, integ_r(), im);
            end
        end

        // B: realistic gains, alpha = 0.002 codes/LSB must be held to 1 %
        b = 0.128; a = 0.002; beta = gain(b); alpha = gain(a);
        bq = $itor(beta) / 1048576.0; aq = $itor(alpha) / 1048576.0;
        if ((aq - a) / a > 0.01 || (a - aq) / a > 0.01 || (bq - b) / b > 0.01 || (b - bq) / b > 0.01) begin
            errors++;
            $display("FAIL gain format: alpha %g -> %g, beta %g -> %g", a, aq, b, bq);
        end
        load_preset(500);
        im = 500.0;
        for (int k = 1; k <= 1000; k++) begin
            step(2.5);
            exp_code = rnd_clamp(im + bq * 2.5);
            im = im + aq * 2.5;
            if (k == 1) first = code;
            last = code;
            if (code > exp_code + 1 || code < exp_code - 1) begin
                errors++;
                $display("FAIL ramp k=%0d code %0d model %0d", k, code, exp_code);
            end
        end
        if (first != 500 || last - first < 4 || last - first > 6 || integ_r() - im > 0.001 || im - integ_r() > 0.001) begin
            errors++;
            $display("FAIL ramp: first %0d (exp 500), rise %0d over 999 cycles (exp 5), I %f model %f",
                     first, last - first, integ_r(), im);
        end

        // C: top rail, beta = 1, alpha = 1/4: the integrator holds while e pushes up
        b = 1.0; a = 0.25; beta = gain(b); alpha = gain(a);
        load_preset(1015);
        for (int k = 1; k <= 50; k++) begin
            step(10.0);
            if (code !== 10'd1023 || integ_r() != 1015.0) begin
                errors++;
                $display("FAIL top rail k=%0d: code %0d (exp 1023) I %f (exp 1015 held)", k, code, integ_r());
            end
        end
        step(-2.0);   // leaves the rail at once: no wind-up
        if (code !== 10'd1013 || integ_r() != 1014.5) begin
            errors++;
            $display("FAIL leave top: code %0d (exp 1013) I %f (exp 1014.5)", code, integ_r());
        end

        // D: bottom rail
        load_preset(5);
        for (int k = 1; k <= 50; k++) begin
            step(-10.0);
            if (code !== 10'd0 || integ_r() != 5.0) begin
                errors++;
                $display("FAIL bottom rail k=%0d: code %0d (exp 0) I %f (exp 5 held)", k, code, integ_r());
            end
        end
        step(2.0);
        if (code !== 10'd7 || integ_r() != 5.5) begin
            errors++;
            $display("FAIL leave bottom: code %0d (exp 7) I %f (exp 5.5)", code, integ_r());
        end

        // E: at the rail value, an error pulling away from it integrates (only pushing holds)
        load_preset(1023);
        step(0.0);
        step(-1.0);
        if (code !== 10'd1022 || integ_r() != 1022.75) begin
            errors++;
            $display("FAIL pull back from top: code %0d (exp 1022) I %f (exp 1022.75)", code, integ_r());
        end

        if (errors == 0) $display("PASS tb_filter");
        else $display("FAILED tb_filter: %0d errors", errors);
        $finish;
    end
endmodule
