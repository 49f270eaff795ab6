// ============================================================================================
// bench_check.svh: error count and verdict of a testbench
// ============================================================================================
    integer errors = 0;

    task automatic check(input logic ok, input string what);
        if (!ok) begin
            errors++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic report(input string name);
        if (errors == 0) $display("PASS %s", name);
        else $display("FAILED %s: %0d errors", name, errors);
        $finish;
    endtask
