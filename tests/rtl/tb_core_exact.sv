// ============================================================================================
// tb_core_exact.sv: loop_core against the plain decode and filter equations
// ============================================================================================
`timescale 1ps/1ps

// ---- reference: decode, products of e, roundings one after another ----------------------------
module ref_core (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               lead,
    input  logic        [39:0] q_c,
    input  logic        [23:0] q_f,
    input  logic        [12:0] r_cf,
    input  logic signed [19:0] offset,
    input  logic        [23:0] beta,
    input  logic        [23:0] alpha,
    input  logic         [9:0] preset,
    input  logic               load,
    output logic         [9:0] code,
    output logic signed [31:0] integ,
    output logic signed [19:0] e,
    output logic         [5:0] j,
    output logic         [4:0] f
);
    logic        lead_r;
    logic [39:0] qc_r;
    logic [23:0] qf_r;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lead_r <= 1'b0;
            qc_r   <= '0;
            qf_r   <= 24'h000007;
        end else begin
            lead_r <= lead;
            qc_r   <= q_c;
            qf_r   <= q_f;
        end
    end

    // decode
    logic        [18:0] jr;
    logic signed [19:0] mag;

    always_comb begin
        j = '0;
        for (int i = 0; i < 40; i++) j = j + 6'(qc_r[i]);
        f = '0;
        for (int i = 0; i < 24; i++) f = f + 5'(qf_r[i]);
    end

    assign jr  = 19'(j) * 19'(r_cf);
    assign mag = $signed({1'b0, jr}) + $signed({7'd0, f, 8'd0}) - 20'sd768;
    assign e   = (lead_r ? mag : -mag) - offset;

    // filter
    logic signed [44:0] prop_x, inc_x;
    logic signed [36:0] prop, inc;
    logic signed [37:0] sum, integ_s;
    logic signed [17:0] code_r;
    logic               hi, lo, hold;
    logic [9:0]         code_d;
    logic signed [31:0] integ_d;

    assign prop_x  = e * $signed({1'b0, beta});
    assign inc_x   = e * $signed({1'b0, alpha});
    assign prop    = 37'((prop_x + 45'sd128) >>> 8);
    assign inc     = 37'((inc_x + 45'sd128) >>> 8);
    assign sum     = 38'(integ) + 38'(prop);
    assign code_r  = 18'((sum + 38'sd524288) >>> 20);
    assign hi      = code_r > 18'sd1023;
    assign lo      = code_r < 18'sd0;
    assign hold    = (hi && e > 0) || (lo && e < 0);
    assign integ_s = 38'(integ) + 38'(inc);

    always_comb begin
        if (load)     code_d = preset;
        else if (hi)  code_d = 10'd1023;
        else if (lo)  code_d = 10'd0;
        else          code_d = code_r[9:0];

        if (load)                              integ_d = {2'b00, preset, 20'd0};
        else if (hold)                         integ_d = integ;
        else if (integ_s > 38'sh0_7FFF_FFFF)   integ_d = 32'sh7FFF_FFFF;
        else if (integ_s < -38'sh0_8000_0000)  integ_d = 32'sh8000_0000;
        else                                   integ_d = integ_s[31:0];
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integ <= {2'b00, 10'd512, 20'd0};
            code  <= 10'd512;
        end else begin
            integ <= integ_d;
            code  <= code_d;
        end
    end
endmodule

// ---- bench ------------------------------------------------------------------------------------
// Every input changes every cycle, the settings just after the rising edge and the reading
// before the falling one. Each field is an edge value a quarter of the time. OFFSET stays
// within +-747 LSBs, where e never wraps.
module tb_core_exact;
    localparam int CYCLES     = 10000;
    localparam int OFFSET_TOP = 191271;

    logic               clk_ref = 0, rst_n = 0, lead = 0, load = 1;
    logic        [39:0] q_c = '0;
    logic        [23:0] q_f = 24'h7;
    logic        [12:0] r_cf = '0;
    logic signed [19:0] offset = '0;
    logic        [23:0] beta = '0, alpha = '0;
    logic         [9:0] preset = 10'd512;
    logic         [9:0] fine, fine_ref;
    logic signed [31:0] integ_ref;
    logic signed [19:0] e, e_ref;
    logic         [5:0] j, j_ref;
    logic         [4:0] f, f_ref;
    integer             errors = 0, checked = 0, between = 0, rails = 0, saturated = 0;

    loop_core dut (.clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset, .beta, .alpha, .preset,
                   .load, .fine, .e, .j, .f);

    ref_core golden (.clk_ref, .rst_n, .lead, .q_c, .q_f, .r_cf, .offset, .beta, .alpha, .preset,
                     .load, .code (fine_ref), .integ (integ_ref), .e (e_ref), .j (j_ref),
                     .f (f_ref));

    always #2000 clk_ref = ~clk_ref;

    function automatic logic [39:0] therm40(input integer n);
        therm40 = (n >= 40) ? '1 : ((40'd1 << n) - 40'd1);
    endfunction
    function automatic logic [23:0] therm24(input integer n);
        therm24 = (n >= 24) ? '1 : ((24'd1 << n) - 24'd1);
    endfunction
    function automatic logic edge_case();
        edge_case = ($urandom % 4) == 0;
    endfunction
    function automatic integer pick(input integer n);
        pick = $urandom % n;
    endfunction

    task automatic settings();
        r_cf   = edge_case() ? (pick(2) ? 13'h1FFF : 13'd0) : 13'($urandom);
        beta   = edge_case() ? (pick(2) ? 24'hFFFFFF : 24'd0) : 24'($urandom >> pick(24));
        alpha  = edge_case() ? (pick(2) ? 24'hFFFFFF : 24'd0) : 24'($urandom >> pick(24));
        offset = edge_case() ? (pick(2) ? 20'(OFFSET_TOP) : -20'(OFFSET_TOP))
                             : 20'((pick(2 * OFFSET_TOP + 1) - OFFSET_TOP) >>> pick(16));
        load   = pick(20) == 0;
        preset = 10'($urandom);
    endtask

    task automatic reading();
        lead = pick(2) != 0;
        q_c  = edge_case() ? (pick(2) ? '1 : '0)
                           : (pick(2) ? therm40(pick(41)) : {8'($urandom), 32'($urandom)});
        q_f  = edge_case() ? (pick(2) ? '1 : '0)
                           : (pick(2) ? therm24(pick(25)) : 24'($urandom));
    endtask

    initial begin
        #3000 rst_n = 1;
        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clk_ref);
            #100;
            checked++;
            if (fine !== fine_ref || dut.u_filt.integ !== integ_ref) begin
                errors++;
                if (errors < 10)
                    $display("FAIL cycle %0d: code %0d integ %h, reference %0d %h", k, fine,
                             dut.u_filt.integ, fine_ref, integ_ref);
            end
            if (fine_ref == 10'd0 || fine_ref == 10'd1023) rails++;
            else between++;
            if (integ_ref == 32'sh7FFF_FFFF || integ_ref == 32'sh8000_0000) saturated++;
            settings();
            #1000;
            reading();
            @(negedge clk_ref);
            #100;
            if (e !== e_ref || j !== j_ref || f !== f_ref) begin
                errors++;
                if (errors < 10)
                    $display("FAIL cycle %0d: e %0d j %0d f %0d, reference %0d %0d %0d", k, e, j, f,
                             e_ref, j_ref, f_ref);
            end

            // ten mismatches decide it; a wrong filter need not run the other cycles
            if (errors >= 10) break;
        end

        // the run must reach the codes between the rails, the rails and the saturation
        if (between < CYCLES / 10 || rails < CYCLES / 10 || saturated < 100) begin
            errors++;
            $display("FAIL coverage: %0d cycles between the rails, %0d on a rail, %0d saturated",
                     between, rails, saturated);
        end
        $display("cycles %0d: between %0d, on a rail %0d, saturated %0d", checked, between, rails,
                 saturated);
        if (errors == 0) $display("PASS tb_core_exact");
        else $display("FAILED tb_core_exact: %0d errors", errors);
        $finish;
    end
endmodule
