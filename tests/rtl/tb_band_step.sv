// ============================================================================================
// tb_band_step.sv: first step of band_search from band 32
// ============================================================================================
// The divider count over W = 16 is set by +edges=N (edges in 16 reference cycles) and the
// TDC's phase drift by +drift=D (LSB a cycle, positive when the DCO is slow). A count of 18 or
// more keeps band bit 5 (next band 48), 14 or fewer clears it (next band 16), and 15..17 must
// restart the divider and follow the TDC. +expect=48|16 and +expect_tdc=0|1 give the right
// answer, and the pytest also plants wrong ones.
`timescale 1ps/1ps
module tb_band_step;
    logic               clk = 0, rst_n = 0, start = 0, abort = 0;
    logic [7:0]         count = '0;
    logic signed [19:0] e = '0;
    logic [5:0]         j = '0;
    logic [5:0]         band;
    logic               div_rst, done, tdc_step;
    integer             edges, expect_band, expect_tdc, drift, cyc = 0, restarts = 0;
    real                acc = 0.0, phase = 0.0;

    band_search dut (.*);

`include "unit_harness.svh"

    // divider edges at edges/16 a reference cycle; the phase drifts by drift LSB a cycle
    always @(posedge clk) begin
        cyc <= cyc + 1;
        if (div_rst) begin
            restarts <= restarts + 1;
            phase = 10.0;
        end else begin
            phase = phase + drift;
        end
        acc = acc + edges / 16.0;
        #100;
        count = 8'($rtoi(acc));
        e = 20'($rtoi(phase * 256.0));
        j = 6'($rtoi((phase < 0 ? -phase : phase) / 8.0));
    end

    initial begin
        need_plusargs($value$plusargs("edges=%d", edges) && $value$plusargs("drift=%d", drift) &&
                      $value$plusargs("expect=%d", expect_band) &&
                      $value$plusargs("expect_tdc=%d", expect_tdc));
        release_and_start();
        // the first decision moves the band away from 32
        fork
            wait (band != 6'd32);
            repeat (60) @(posedge clk);
        join_any
        disable fork;
        check(band === 6'(expect_band),
              $sformatf("band %0d after the first step, expected %0d", band, expect_band));
        check((restarts != 0) === (expect_tdc != 0) && tdc_step === 1'(expect_tdc),
              $sformatf("divider restarts %0d, TDC decision %b, expected TDC %0d",
                        restarts, tdc_step, expect_tdc));
        report("tb_band_step");
    end
endmodule
