// Bench of the wckdrv_1 model (tests/verilog/run.sh): WE passes into the enable latch while
// CLK = 0 and is held while CLK = 1; WCK = CLK & enable, WCK_B = !WCK.  One input changes
// per step; the expected outputs are written from the cell's description (docs/leaves.md),
// not from the model.  Covers: a write pulse and no pulse, WE toggling during the pulse
// (no effect: the latch holds), WE toggling while CLK = 0 (no pulse), enable 0 after 1 and 1
// after 1.
// The cell is `CELL (run.sh gives -DCELL=<library>__wckdrv_1), rotlay_sc__wckdrv_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__wckdrv_1
`endif
`define STR(x) `"x`"
module tb;
    reg CLK, WE;
    wire WCK, WCK_B;
    integer errors, checks;
    `CELL dut (
        .WCK(WCK), .WCK_B(WCK_B), .CLK(CLK), .WE(WE)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task step(input clk, input we, input exp, input [8*48-1:0] what);
        begin
            CLK = clk; WE = we;
            #1;
            checks = checks + 1;
            if (WCK !== exp || WCK_B !== ~exp) begin
                $display("FAIL verilog %0s: %0s: CLK=%b WE=%b -> WCK=%b WCK_B=%b, expected %b %b", `STR(`CELL),
                         what, CLK, WE, WCK, WCK_B, exp, ~exp);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        step(0, 0, 0, "CLK low");
        step(1, 0, 0, "CLK rises, WE = 0: no pulse");
        step(1, 1, 0, "WE rises during the (empty) pulse: held 0");
        step(0, 1, 0, "CLK falls");
        step(1, 1, 1, "CLK rises, WE = 1: pulse");
        step(1, 0, 1, "WE falls during the pulse: held 1");
        step(1, 1, 1, "WE rises during the pulse: still 1");
        step(0, 1, 0, "CLK falls: pulse ends");
        step(1, 1, 1, "CLK rises, WE = 1 again: pulse (1 after 1)");
        step(0, 1, 0, "CLK falls");
        step(0, 0, 0, "WE falls while CLK low");
        step(0, 1, 0, "WE rises while CLK low: no pulse");
        step(0, 0, 0, "WE falls while CLK low");
        step(1, 0, 0, "CLK rises, WE = 0 (0 after 1): no pulse");
        step(0, 0, 0, "CLK falls");
        if (errors == 0)
            $display("PASS verilog %0s: %0d steps", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d steps wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
