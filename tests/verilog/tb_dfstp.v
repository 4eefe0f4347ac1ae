// Bench of the dfstp_1 model (tests/verilog/run.sh): Q takes D at the rising edge of CLK while
// SET_B = 1; SET_B = 0 sets Q at once whatever CLK does, and Q stays 1 after the release
// until the next rising edge.  One input changes per step; the expected Q after each step is
// written from the cell's description (the kit's dfstp function), not from the model.  Covers:
// 'x before the first write, captures of both values after both values, the set asserted
// with CLK high and with CLK low, rising edges during the set ignored, the release with CLK
// high and with CLK low (Q 1 until the next edge), a set while Q is already 1, and SET_B
// and CLK to and from 'x (Q kept only where every outcome agrees).  (Icarus does not evaluate
// timing checks, so the notifier is not exercised here.)
// The cell is `CELL (run.sh gives -DCELL=<library>__dfstp_1), rotlay_sc__dfstp_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__dfstp_1
`endif
`define STR(x) `"x`"
module tb;
    reg D, CLK, SET_B;
    wire Q;
    integer errors, checks;
    `CELL dut (
        .Q(Q), .CLK(CLK), .D(D), .SET_B(SET_B)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task step(input d, input clk, input rb, input exp, input [8*56-1:0] what);
        begin
            D = d; CLK = clk; SET_B = rb;
            #1;
            checks = checks + 1;
            if (Q !== exp) begin
                $display("FAIL verilog %0s: %0s: D=%b CLK=%b SET_B=%b -> Q=%b, expected %b", `STR(`CELL), what,
                         D, CLK, SET_B, Q, exp);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        step(1, 0, 1, 1'bx, "no edge, no set yet");
        step(0, 0, 1, 1'bx, "D toggles, no edge yet");
        step(0, 1, 1, 0, "rising edge captures 0");
        step(0, 1, 0, 1, "set with CLK high sets Q");
        step(0, 0, 0, 1, "falling edge during the set");
        step(0, 1, 0, 1, "rising edge during the set: ignored");
        step(0, 1, 1, 1, "released with CLK high: 1 until the next edge");
        step(0, 0, 1, 1, "falling edge after the release: 1");
        step(0, 1, 1, 0, "rising edge after the release captures 0");
        step(0, 0, 1, 0, "falling edge: hold 0");
        step(0, 0, 0, 1, "set with CLK low sets Q");
        step(0, 0, 1, 1, "released with CLK low: 1 until the next edge");
        step(1, 0, 1, 1, "D rises while CLK low: hold 1");
        step(1, 1, 1, 1, "rising edge captures 1 after 1");
        step(0, 1, 1, 1, "D falls while CLK high: hold 1");
        step(0, 1, 0, 1, "set while Q is 1: 1");
        step(0, 1, 1, 1, "released: 1");
        step(0, 0, 1, 1, "falling edge");
        step(0, 1, 1, 0, "rising edge captures 0 after 1");
        step(1, 1, 1, 0, "D rises while CLK high: hold 0");
        step(1, 0, 1, 0, "falling edge: hold 0");
        step(1, 1, 1, 1, "rising edge captures 1 after 0");
        step(0, 1, 1, 1, "D falls while CLK high");
        step(0, 0, 1, 1, "falling edge");
        step(0, 1, 1, 0, "rising edge captures 0 after 1");
        step(0, 1, 1'bx, 1'bx, "SET_B to x with Q = 0: x");
        step(0, 1, 0, 1, "SET_B from x to 0: 1");
        step(0, 1, 1'bx, 1, "SET_B to x with Q = 1: 1");
        step(0, 0, 1'bx, 1, "falling edge with SET_B x and Q = 1: 1");
        step(0, 1, 1'bx, 1'bx, "rising edge with SET_B x and D = 0: x");
        step(1, 1, 1'bx, 1'bx, "D rises while CLK high, SET_B x: x");
        step(1, 0, 1'bx, 1'bx, "falling edge");
        step(1, 1, 1'bx, 1, "rising edge with SET_B x and D = 1: 1");
        step(1, 1, 1, 1, "SET_B from x to 1 with CLK steady: hold 1");
        step(1, 0, 1, 1, "falling edge");
        step(0, 0, 1, 1, "D falls");
        step(0, 1, 1, 0, "rising edge captures 0");
        step(0, 1'bx, 1, 0, "CLK to x with D = Q: hold 0");
        step(0, 1, 1, 0, "CLK from x to 1 with D = Q: 0");
        step(0, 0, 1, 0, "falling edge");
        step(1, 0, 1, 0, "D rises while CLK low");
        step(1, 1'bx, 1, 1'bx, "CLK to x with D != Q: x");
        step(1, 1'bx, 0, 1, "set while CLK is x: 1");
        step(1, 0, 0, 1, "CLK from x to 0 during the set: 1");
        step(1, 0, 1, 1, "released");
        if (errors == 0)
            $display("PASS verilog %0s: %0d steps", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d steps wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
