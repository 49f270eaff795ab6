// ============================================================================================
// unit_harness.svh: clock, reset release and start pulse of a block bench
// ============================================================================================
    always #2000 clk = ~clk;

`include "bench_check.svh"

    task automatic need_plusargs(input logic found);
        if (!found) begin
            $display("FAIL missing plusargs");
            $finish;
        end
    endtask

    task automatic release_and_start();
        #5100 rst_n = 1;
        @(posedge clk) #100 start = 1;
        @(posedge clk) #100 start = 0;
    endtask

    task automatic wait_done(input integer cycles);
        fork
            wait (done === 1'b1);
            repeat (cycles) @(posedge clk);
        join_any
        disable fork;
    endtask
