// ============================================================================================
// tb_ctrl_restart.sv: an N write cuts a running band search short
// ============================================================================================
// +case=search: the divider runs fast at every band, so each step is decided on its count and
// a search is 32, 48, 56, 60, 62, 63. N = 12 is written when the band reaches 56; the search
// must start again at 32 and visit all six bands. +case=skip: the divider count is always
// within one of W, so every step restarts the divider for the TDC. The override codes and
// cal_skip are written while the search runs, then N = 12; only the sequencer's own two
// restarts (START and ALIGN) may follow. +plant expects the old search's answer and must fail.
`timescale 1ps/1ps
module tb_ctrl_restart;
    integer      half_div;

    localparam logic [3:0] BAND = 4'd1;

`include "ctrl_harness.svh"

    always #(half_div) clk_div = ~clk_div;

    initial begin
        plant = $test$plusargs("plant");
        if (!$value$plusargs("case=%s", which)) which = "";
        half_div = (which == "skip") ? 2000 : 1600;
        #5100 rst_n = 1;

        if (which == "search") begin
            string seen, expect_bands;
            logic [5:0] last;
            int in_band;
            fork
                wait (band === 6'd56);
                repeat (100) @(posedge clk_ref);
            join_any
            disable fork;
            check(band === 6'd56 && dut.state === BAND, "search never reached band 56");

            // bands the search shows in BAND once the write has sent the sequencer to START
            apb(1, 8'h04, 12, rd, err);
            wait (dut.state === 4'd0);
            in_band = 0;
            seen = "";
            repeat (200) begin
                @(posedge clk_ref) #500;
                if (dut.state === BAND) begin
                    if (in_band == 0 || band != last) seen = {seen, $sformatf(" %0d", band)};
                    last = band;
                    in_band++;
                end
            end
            expect_bands = plant ? " 32 56 60 62 63" : " 32 48 56 60 62 63";
            check(seen == expect_bands, $sformatf("bands after the write%s, expected%s",
                                                  seen, expect_bands));
            check(plant ? in_band < 80 : in_band >= 6 * 18,
                  $sformatf("%0d cycles in BAND after the write", in_band));
            check(n === 5'd12, $sformatf("n = %0d after writing 12", n));
        end else if (which == "skip") begin
            int restarts;
            repeat (20) @(posedge clk_ref);
            check(dut.state === BAND, "no band search running");
            write_overrides();
            apb(1, 8'h04, 12, rd, err);
            restarts = 0;
            repeat (150) begin
                @(posedge clk_ref) #500;
                if (div_rst) restarts++;
            end
            check(plant ? restarts > 2 : restarts == 2,
                  $sformatf("%0d divider restarts after the write, START and ALIGN own two",
                            restarts));
            check(n === 5'd12 && band === 6'd20, $sformatf("n %0d band %0d", n, band));
        end else begin
            check(0, "no +case");
        end

        report("tb_ctrl_restart");
    end
endmodule
