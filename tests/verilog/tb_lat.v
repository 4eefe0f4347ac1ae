// Bench of the lat_1 model (tests/verilog/run.sh): transparent while G = 1 (G_B = 0),
// Q_N = !D; holds while G = 0 (G_B = 1).  One input (or the gate pair) changes per step;
// the expected Q_N after each step is written from the cell's description (docs/leaves.md),
// not from the model.  Covers: 'x before the latch is first open, the transparent phase
// following D both ways, the closing edge holding each value after each value, D toggling
// while opaque, and the gate pair equal (S_B = S style 'x unless D agrees with the store).
// The cell is `CELL (run.sh gives -DCELL=<library>__lat_1), rotlay_sc__lat_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__lat_1
`endif
`define STR(x) `"x`"
module tb;
    reg D, G, G_B;
    wire Q_N;
    integer errors, checks;
    `CELL dut (
        .Q_N(Q_N), .D(D), .G(G), .G_B(G_B)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task step(input d, input g, input gb, input exp, input [8*48-1:0] what);
        begin
            D = d; G = g; G_B = gb;
            #1;
            checks = checks + 1;
            if (Q_N !== exp) begin
                $display("FAIL verilog %0s: %0s: D=%b G=%b G_B=%b -> Q_N=%b, expected %b", `STR(`CELL), what, D, G, G_B, Q_N, exp);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        step(0, 0, 1, 1'bx, "closed, never open");
        step(1, 0, 1, 1'bx, "D toggles while closed, never open");
        step(1, 1, 0, 0, "open: Q_N = !D = 0");
        step(0, 1, 0, 1, "open, D falls: Q_N follows to 1");
        step(1, 1, 0, 0, "open, D rises: Q_N follows to 0");
        step(1, 0, 1, 0, "closes holding D = 1");
        step(0, 0, 1, 0, "D falls while closed: hold");
        step(1, 0, 1, 0, "D rises while closed: hold");
        step(0, 0, 1, 0, "D falls while closed: hold");
        step(0, 1, 0, 1, "opens with D = 0: Q_N = 1");
        step(0, 0, 1, 1, "closes holding D = 0 (0 after 1)");
        step(1, 0, 1, 1, "D rises while closed: hold");
        step(0, 0, 1, 1, "D falls while closed: hold");
        step(0, 1, 0, 1, "opens with D = 0 again");
        step(0, 0, 1, 1, "closes holding 0 after 0");
        step(1, 0, 1, 1, "D rises while closed");
        step(1, 1, 0, 0, "opens with D = 1 (1 after 0)");
        step(1, 0, 1, 0, "closes holding 1");
        step(1, 1, 0, 0, "opens with D = 1 again");
        step(1, 0, 1, 0, "closes holding 1 after 1");
        step(1, 1, 1, 0, "gate pair equal, D equals the store: hold");
        step(0, 1, 1, 1'bx, "gate pair equal, D differs from the store: x");
        if (errors == 0)
            $display("PASS verilog %0s: %0d steps", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d steps wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
