// loop_cosim: the loop's logic (loop_core) as an ngspice d_cosim model, run by Icarus
// Verilog through ivlng. Bench code, not synthesised.
//
// Ports, in the order of the d_cosim pin lists (ivlng passes ports of 32 bits at most, so
// the 67 inputs are cut into four ports; taken in order, MSB first, they make the single
// input vector {ref, rst_n, lead, q_c[39:0], q_f[23:0]}):
//   ctl[2:0]   = {ref, rst_n, lead}
//   qc_hi      = q_c[39:20]
//   qc_lo      = q_c[19:0]
//   qf         = q_f[23:0]
//   fine[9:0]  output, fine[9] first
//
// Settings (plusargs, given as sim_args strings; values are reals / decimal integers and
// are rounded here to the fixed-point formats of loop_core):
//   +r_cf=<R>        coarse/fine weight in fine LSBs per coarse count, 0 < R < 32  (UQ5.8)
//   +beta=<beta>     proportional gain, codes per fine LSB, 0 <= beta < 16       (UQ4.20)
//   +alpha=<alpha>   integral gain, codes per fine LSB, 0 <= alpha < 16          (UQ4.20)
//   +preset=<D0>     code loaded into the integrator and the fine register, 0..1023
//   +offset=<LSB>    the front end's zero-code in fine LSBs, signed, |offset| < 512 (SQ12.8);
//                    default 0
//   +load_cycles=<n> rising edges after reset release at which load is high (default 1)
//   +log=<file>      per-cycle log (required; no spaces in the name)
//   +cfg=<file>      optional file of "name value" lines with the same names (r_cf, beta,
//                    alpha, preset, load_cycles), read first; plusargs override it. A
//                    .control section can write it with echo before tran.
// A missing or out-of-range setting is an error: the log then holds a line
// "# ERROR ..." and no cycles, and fine is driven unknown for the whole run.
//
// Log: '#' header lines, then one line per reference cycle k >= 0 (cycle 0 starts at the
// first rising ref edge after reset release), written at the falling edge that registers
// the TDC reading:
//   cycle  time_ps  lead  j  f  e  code
// time_ps is the falling edge, e the decoded error in fine LSBs (SQ12.8 shown as a real),
// code the fine code that this reading sets at the next rising edge (cycle k+1).
`timescale 1ps/1ps
module loop_cosim (
    input  logic [2:0]  ctl,
    input  logic [19:0] qc_hi,
    input  logic [19:0] qc_lo,
    input  logic [23:0] qf,
    output logic [9:0]  fine
);
    logic clk_ref, rst_n, lead;
    assign {clk_ref, rst_n, lead} = ctl;

    // settings
    real         r_cf_r, beta_r, alpha_r, offset_r;
    integer      preset_i, load_cycles_i;
    logic [12:0] r_cf;
    logic [23:0] beta, alpha;
    logic [9:0]  preset;
    logic signed [19:0] offset;
    logic        cfg_ok;
    string       log_name, cfg_name, key;
    integer      fd_log, fd_cfg, nread;
    real         val;
    logic        got_r, got_b, got_a, got_p;

    task automatic fail(input string msg);
        $display("loop_cosim: ERROR %s", msg);
        if (fd_log != 0) begin
            $fdisplay(fd_log, "# ERROR %s", msg);
            $fflush(fd_log);
        end
        cfg_ok = 1'b0;
    endtask

    initial begin
        cfg_ok = 1'b1;
        fd_log = 0;
        got_r = 0; got_b = 0; got_a = 0; got_p = 0;
        load_cycles_i = 1;
        r_cf_r = 0.0; beta_r = 0.0; alpha_r = 0.0; preset_i = 0; offset_r = 0.0;
        if (!$value$plusargs("log=%s", log_name)) log_name = "";
        if (log_name != "") fd_log = $fopen(log_name, "w");
        if (log_name == "") fail("no +log=<file>");
        else if (fd_log == 0) fail({"cannot open log ", log_name});

        if ($value$plusargs("cfg=%s", cfg_name)) begin
            fd_cfg = $fopen(cfg_name, "r");
            if (fd_cfg == 0) fail({"cannot open cfg ", cfg_name});
            else begin
                while (!$feof(fd_cfg)) begin
                    nread = $fscanf(fd_cfg, "%s %f\n", key, val);
                    if (nread == 2) begin
                        if (key == "r_cf")             begin r_cf_r  = val; got_r = 1; end
                        else if (key == "beta")        begin beta_r  = val; got_b = 1; end
                        else if (key == "alpha")       begin alpha_r = val; got_a = 1; end
                        else if (key == "preset")      begin preset_i = $rtoi(val); got_p = 1; end
                        else if (key == "load_cycles") load_cycles_i = $rtoi(val);
                        else if (key == "offset")      offset_r = val;
                        else                           fail({"unknown cfg name ", key});
                    end else if (nread > 0) fail({"bad cfg line at ", key});
                    else break;
                end
                $fclose(fd_cfg);
            end
        end
        if ($value$plusargs("r_cf=%f", r_cf_r))        got_r = 1;
        if ($value$plusargs("beta=%f", beta_r))        got_b = 1;
        if ($value$plusargs("alpha=%f", alpha_r))      got_a = 1;
        if ($value$plusargs("preset=%d", preset_i))    got_p = 1;
        void'($value$plusargs("load_cycles=%d", load_cycles_i));
        void'($value$plusargs("offset=%f", offset_r));

        if (!got_r) fail("r_cf not given");
        if (!got_b) fail("beta not given");
        if (!got_a) fail("alpha not given");
        if (!got_p) fail("preset not given");
        if (!(r_cf_r > 0.0 && r_cf_r * 256.0 + 0.5 < 8192.0)) fail("r_cf out of range");
        if (!(beta_r >= 0.0 && beta_r * 1048576.0 + 0.5 < 16777216.0)) fail("beta out of range");
        if (!(alpha_r >= 0.0 && alpha_r * 1048576.0 + 0.5 < 16777216.0)) fail("alpha out of range");
        if (preset_i < 0 || preset_i > 1023) fail("preset out of range");
        if (load_cycles_i < 0) fail("load_cycles negative");
        if (!(offset_r > -512.0 && offset_r < 512.0)) fail("offset out of range");

        r_cf   = 13'($rtoi(r_cf_r * 256.0 + 0.5));
        beta   = 24'($rtoi(beta_r * 1048576.0 + 0.5));
        alpha  = 24'($rtoi(alpha_r * 1048576.0 + 0.5));
        preset = 10'(preset_i);
        offset = 20'($rtoi(offset_r * 256.0 + (offset_r < 0.0 ? -0.5 : 0.5)));
        if (cfg_ok) begin
            $fdisplay(fd_log, "# loop_cosim r_cf=%.6f (%0d/256) beta=%.9f (%0d/2^20) alpha=%.9f (%0d/2^20) preset=%0d load_cycles=%0d offset=%.4f (%0d/256)",
                      r_cf_r, r_cf, beta_r, beta, alpha_r, alpha, preset_i, load_cycles_i, offset_r, offset);
            $fdisplay(fd_log, "# cycle time_ps lead j f e code");
            $fflush(fd_log);
            $display("loop_cosim: r_cf=%0d/256 beta=%0d/2^20 alpha=%0d/2^20 preset=%0d log=%s",
                     r_cf, beta, alpha, preset, log_name);
        end
    end

    // load: high for the first load_cycles rising edges after reset release
    integer nload;
    logic   load;
    integer cyc;   // current reference cycle, -1 before the first rising edge after reset
    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            nload <= load_cycles_i;
            cyc   <= -1;
        end else begin
            if (nload > 0) nload <= nload - 1;
            cyc <= cyc + 1;
        end
    end
    assign load = rst_n && (nload > 0);

    logic [9:0] fine_core;
    loop_core u_core (
        .clk_ref (clk_ref), .rst_n (rst_n), .lead (lead),
        .q_c ({qc_hi, qc_lo}), .q_f (qf),
        .r_cf (r_cf), .offset (offset), .beta (beta), .alpha (alpha), .preset (preset), .load (load),
        .fine (fine_core)
    );
    // in reset the wrapper drives the preset, as the sequencer hands the DCO over to the loop
    assign fine = !cfg_ok ? 10'bx : (rst_n ? fine_core : preset);

    // written 1 ps after the falling edge, when the register and the decode have settled
    always @(negedge clk_ref) begin
        if (cfg_ok && rst_n && cyc >= 0) begin
            #1;
            $fdisplay(fd_log, "%0d %0d %0d %0d %0d %.6f %0d", cyc, $time - 1, u_core.lead_r,
                      u_core.j, u_core.f, $itor(u_core.e) / 256.0, u_core.u_filt.code_d);
            $fflush(fd_log);
        end
    end
endmodule
