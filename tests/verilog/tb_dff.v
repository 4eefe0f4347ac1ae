// Bench of the dff_1 model (tests/verilog/run.sh): Q takes D at the rising edge of CLK
// and holds it through every other change.  One input changes per step; the expected Q
// after each step is written from the cell's description (docs/leaves.md), not from the
// model.  Covers: 'x before the first edge, both values captured after both values (0->0,
// 0->1, 1->1, 1->0), D toggling with CLK high and low, the falling edge, and a CLK edge to
// and from 'x with D equal to Q.  (Icarus does not evaluate timing checks, so the notifier
// is not exercised here.)
// The cell is `CELL (run.sh gives -DCELL=<library>__dff_1), rotlay_sc__dff_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__dff_1
`endif
`define STR(x) `"x`"
module tb;
    reg D, CLK;
    wire Q;
    integer errors, checks;
    `CELL dut (
        .Q(Q), .CLK(CLK), .D(D)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task step(input d, input clk, input exp, input [8*48-1:0] what);
        begin
            D = d; CLK = clk;
            #1;
            checks = checks + 1;
            if (Q !== exp) begin
                $display("FAIL verilog %0s: %0s: D=%b CLK=%b -> Q=%b, expected %b", `STR(`CELL), what, D, CLK, Q, exp);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        step(0, 0, 1'bx, "no edge yet");
        step(1, 0, 1'bx, "D toggles, no edge yet");
        step(1, 1, 1, "rising edge captures 1");
        step(0, 1, 1, "D falls while CLK high: hold 1");
        step(0, 0, 1, "falling edge: hold 1");
        step(1, 0, 1, "D rises while CLK low: hold 1");
        step(1, 1, 1, "rising edge captures 1 after 1");
        step(1, 0, 1, "falling edge");
        step(0, 0, 1, "D falls while CLK low: hold 1");
        step(0, 1, 0, "rising edge captures 0 after 1");
        step(1, 1, 0, "D rises while CLK high: hold 0");
        step(0, 1, 0, "D falls while CLK high: hold 0");
        step(0, 0, 0, "falling edge: hold 0");
        step(0, 1, 0, "rising edge captures 0 after 0");
        step(0, 0, 0, "falling edge");
        step(1, 0, 0, "D rises while CLK low: hold 0");
        step(1, 1, 1, "rising edge captures 1 after 0");
        step(1, 1'bx, 1, "CLK to x with D = Q: hold 1");
        step(1, 1, 1, "CLK from x to 1 with D = Q: 1");
        step(1, 0, 1, "falling edge");
        step(0, 0, 1, "D falls while CLK low");
        if (errors == 0)
            $display("PASS verilog %0s: %0d steps", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d steps wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
