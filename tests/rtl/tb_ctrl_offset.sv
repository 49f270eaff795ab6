// ============================================================================================
// tb_ctrl_offset.sv: OFFSET reset value, read-back and decode
// ============================================================================================
// +expect=<SQ12.8> is the reset value that OFFSET must read and decode must remove. With the
// zero reading held on the TDC inputs (lead low, j 0, f 3) e is minus the offset in force.
`timescale 1ps/1ps
module tb_ctrl_offset;
`include "ctrl_harness.svh"

    integer expect_reset;

    task automatic offset_in_force(input integer value, input string when_);
        apb(0, 8'h30, 0, rd, err);
        check(err === 1'b0 && rd === 32'(value & 20'hFFFFF),
              $sformatf("%s: OFFSET reads %h, expected %h", when_, rd, value & 20'hFFFFF));
        repeat (2) @(posedge clk_ref);
        #100;
        check(dut.e === -20'(value), $sformatf("%s: e = %0d, expected %0d", when_,
                                               $signed(dut.e), -value));
    endtask

    initial begin
        if (!$value$plusargs("expect=%d", expect_reset)) begin
            check(0, "no +expect");
            report("tb_ctrl_offset");
        end
        #5100 rst_n = 1;

        offset_in_force(expect_reset, "after reset");
        apb(1, 8'h30, 0, rd, err);
        offset_in_force(0, "after writing 0");
        apb(1, 8'h30, 20'hFFE80, rd, err);
        offset_in_force(-384, "after writing -1.5 LSB");

        report("tb_ctrl_offset");
    end
endmodule
