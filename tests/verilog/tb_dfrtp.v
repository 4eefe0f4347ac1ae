// Bench of the dfrtp_1 model (tests/verilog/run.sh): Q takes D at the rising edge of CLK while
// RESET_B = 1; RESET_B = 0 clears Q at once whatever CLK does, and Q stays 0 after the release
// until the next rising edge.  One input changes per step; the expected Q after each step is
// written from the cell's description (the kit's dfrtp function), not from the model.  Covers:
// 'x before the first write, captures of both values after both values, the reset asserted
// with CLK high and with CLK low, rising edges during the reset ignored, the release with CLK
// high and with CLK low (Q 0 until the next edge), a reset while Q is already 0, and RESET_B
// and CLK to and from 'x (Q kept only where every outcome agrees).  (Icarus does not evaluate
// timing checks, so the notifier is not exercised here.)
// The cell is `CELL (run.sh gives -DCELL=<library>__dfrtp_1), rotlay_sc__dfrtp_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__dfrtp_1
`endif
`define STR(x) `"x`"
module tb;
    reg D, CLK, RESET_B;
    wire Q;
    integer errors, checks;
    `CELL dut (
        .Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task step(input d, input clk, input rb, input exp, input [8*56-1:0] what);
        begin
            D = d; CLK = clk; RESET_B = rb;
            #1;
            checks = checks + 1;
            if (Q !== exp) begin
                $display("FAIL verilog %0s: %0s: D=%b CLK=%b RESET_B=%b -> Q=%b, expected %b", `STR(`CELL), what,
                         D, CLK, RESET_B, Q, exp);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        step(0, 0, 1, 1'bx, "no edge, no reset yet");
        step(1, 0, 1, 1'bx, "D toggles, no edge yet");
        step(1, 1, 1, 1, "rising edge captures 1");
        step(1, 1, 0, 0, "reset with CLK high clears Q");
        step(1, 0, 0, 0, "falling edge during the reset");
        step(1, 1, 0, 0, "rising edge during the reset: ignored");
        step(1, 1, 1, 0, "released with CLK high: 0 until the next edge");
        step(1, 0, 1, 0, "falling edge after the release: 0");
        step(1, 1, 1, 1, "rising edge after the release captures 1");
        step(1, 0, 1, 1, "falling edge: hold 1");
        step(1, 0, 0, 0, "reset with CLK low clears Q");
        step(1, 0, 1, 0, "released with CLK low: 0 until the next edge");
        step(0, 0, 1, 0, "D falls while CLK low: hold 0");
        step(0, 1, 1, 0, "rising edge captures 0 after 0");
        step(1, 1, 1, 0, "D rises while CLK high: hold 0");
        step(1, 1, 0, 0, "reset while Q is 0: 0");
        step(1, 1, 1, 0, "released: 0");
        step(1, 0, 1, 0, "falling edge");
        step(1, 1, 1, 1, "rising edge captures 1 after 0");
        step(0, 1, 1, 1, "D falls while CLK high: hold 1");
        step(0, 0, 1, 1, "falling edge: hold 1");
        step(0, 1, 1, 0, "rising edge captures 0 after 1");
        step(1, 1, 1, 0, "D rises while CLK high");
        step(1, 0, 1, 0, "falling edge");
        step(1, 1, 1, 1, "rising edge captures 1 after 0");
        step(1, 1, 1'bx, 1'bx, "RESET_B to x with Q = 1: x");
        step(1, 1, 0, 0, "RESET_B from x to 0: 0");
        step(1, 1, 1'bx, 0, "RESET_B to x with Q = 0: 0");
        step(1, 0, 1'bx, 0, "falling edge with RESET_B x and Q = 0: 0");
        step(1, 1, 1'bx, 1'bx, "rising edge with RESET_B x and D = 1: x");
        step(0, 1, 1'bx, 1'bx, "D falls while CLK high, RESET_B x: x");
        step(0, 0, 1'bx, 1'bx, "falling edge");
        step(0, 1, 1'bx, 0, "rising edge with RESET_B x and D = 0: 0");
        step(0, 1, 1, 0, "RESET_B from x to 1 with CLK steady: hold 0");
        step(0, 0, 1, 0, "falling edge");
        step(1, 0, 1, 0, "D rises");
        step(1, 1, 1, 1, "rising edge captures 1");
        step(1, 1'bx, 1, 1, "CLK to x with D = Q: hold 1");
        step(1, 1, 1, 1, "CLK from x to 1 with D = Q: 1");
        step(1, 0, 1, 1, "falling edge");
        step(0, 0, 1, 1, "D falls while CLK low");
        step(0, 1'bx, 1, 1'bx, "CLK to x with D != Q: x");
        step(0, 1'bx, 0, 0, "reset while CLK is x: 0");
        step(0, 0, 0, 0, "CLK from x to 0 during the reset: 0");
        step(0, 0, 1, 0, "released");
        if (errors == 0)
            $display("PASS verilog %0s: %0d steps", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d steps wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
