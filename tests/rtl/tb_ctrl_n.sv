// ============================================================================================
// tb_ctrl_n.sv: N writes through the APB port of adpll_ctrl
// ============================================================================================
// +case=refused: writes of 9, 17 and 31 end with pslverr, leave N and n at 16 and set
// STATUS.refused. A write of 12 is then accepted. +case=order: the loop is brought to LOCKED
// with the override codes and a zero-error TDC reading (lead, j 1, f 10: 15 LSB with R 8, the
// reset value of OFFSET), then N = 12 is written. oe must be low
// for at least two cycles before n, band or fine move. +plant expects the wrong answer (a
// refused write accepted, or n moving while oe is high) and must fail.
`timescale 1ps/1ps
module tb_ctrl_n;
`include "ctrl_harness.svh"

    always #1600 clk_div = ~clk_div;

    initial begin
        plant = $test$plusargs("plant");
        if (!$value$plusargs("case=%s", which)) which = "";
        #5100 rst_n = 1;

        if (which == "refused") begin
            for (int i = 0; i < 3; i++) begin
                int bad_n;
                bad_n = (i == 0) ? 9 : (i == 1) ? 17 : 31;
                apb(1, 8'h04, bad_n, rd, err);
                check(err === 1'b1 || plant, $sformatf("N = %0d: no pslverr", bad_n));
                apb(0, 8'h04, 0, rd, err);
                check(rd === (plant ? bad_n : 16), $sformatf("N reads %0d after writing %0d", rd, bad_n));
                check(n === 5'd16, $sformatf("n = %0d after writing %0d", n, bad_n));
            end
            apb(0, 8'h08, 0, rd, err);
            check(rd[8] === 1'b1, "STATUS.refused not set");
            apb(1, 8'h04, 12, rd, err);
            check(err === 1'b0, "N = 12 refused");
            apb(0, 8'h04, 0, rd, err);
            check(rd === 12, $sformatf("N reads %0d after writing 12", rd));
            repeat (6) @(posedge clk_ref);
            check(n === 5'd12, $sformatf("n = %0d after writing 12", n));
        end else if (which == "order") begin
            lead = 1; q_c = 40'h1; q_f = 24'h3FF;
            write_overrides();
            apb(1, 8'h00, 32'h3, rd, err);            // soft reset: start again with overrides
            fork
                wait (oe === 1'b1);
                repeat (200) @(posedge clk_ref);
            join_any
            disable fork;
            check(oe === 1'b1 && lock === 1'b1 && n === 5'd16, "not locked with oe high");
            check(band === 6'd20 && fine === 10'd300, $sformatf("band %0d fine %0d", band, fine));
            fork
                apb(1, 8'h04, 12, rd, err);
                begin : watch
                    integer low_for;
                    logic [5:0] band0;
                    logic [9:0] fine0;
                    low_for = 0; band0 = band; fine0 = fine;
                    repeat (40) begin
                        @(posedge clk_ref) #500;
                        if (n !== 5'd16 || band !== band0 || fine !== fine0) begin
                            check(plant ? low_for == 0 : low_for >= 2,
                                  $sformatf("n %0d band %0d fine %0d moved after oe low for %0d cycles",
                                            n, band, fine, low_for));
                            disable watch;
                        end
                        low_for = oe ? 0 : low_for + 1;
                    end
                    check(0, "n never moved");
                end
            join
            check(n === 5'd12, $sformatf("n = %0d after writing 12", n));
        end else begin
            check(0, "no +case");
        end

        report("tb_ctrl_n");
    end
endmodule
