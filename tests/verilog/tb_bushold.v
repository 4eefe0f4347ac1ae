// Bench of the bushold_1 model (tests/verilog/run.sh).  A has two drivers:
//   drv: a strong tri-state source (the bus driver that sets the value),
//   ovr: a bufif1 (strong, like an enabled ebufn_1) that must override the held value.
// Sequence: check A is 'x before any drive; drive 0, release, check held 0 (and that the
// held value is weak); drive 1, release, held 1; ovr drives 0 against the held 1 and must
// win; release, held 0; ovr drives 1 against the held 0 and must win; release, held 1.
// The cell is `CELL (run.sh gives -DCELL=<library>__bushold_1), rotlay_sc__bushold_1 by default.
`timescale 1ns/1ps
`ifndef CELL
`define CELL rotlay_sc__bushold_1
`endif
`define STR(x) `"x`"
module tb;
    wire A;
    reg drv_en, drv_val, ovr_en, ovr_val;
    integer errors, checks;
    assign A = drv_en ? drv_val : 1'bz;
    bufif1 ovr (A, ovr_val, ovr_en);
    `CELL dut (
        .A(A)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );

    task check(input [8*40-1:0] what, input exp, input want_weak);
        string s;
        begin
            #1;
            s = $sformatf("%v", A);
            checks = checks + 1;
            if (A !== exp) begin
                $display("FAIL verilog %0s: %0s: A=%b (%0s), expected %b", `STR(`CELL), what, A, s, exp);
                errors = errors + 1;
            end else if (want_weak && s != "We0" && s != "We1") begin
                $display("FAIL verilog %0s: %0s: held value has strength %0s, expected weak", `STR(`CELL), what, s);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        errors = 0; checks = 0;
        drv_en = 0; drv_val = 0; ovr_en = 0; ovr_val = 0;
        check("never driven", 1'bx, 0);
        drv_en = 1; drv_val = 0; check("strong drive 0", 1'b0, 0);
        drv_en = 0;              check("released after 0: hold", 1'b0, 1);
        #5                       check("still held 0", 1'b0, 1);
        drv_en = 1; drv_val = 1; check("strong drive 1", 1'b1, 0);
        drv_en = 0;              check("released after 1: hold", 1'b1, 1);
        ovr_en = 1; ovr_val = 0; check("ebufn-like 0 over held 1", 1'b0, 0);
        ovr_en = 0;              check("released: hold 0", 1'b0, 1);
        ovr_en = 1; ovr_val = 1; check("ebufn-like 1 over held 0", 1'b1, 0);
        ovr_en = 0;              check("released: hold 1", 1'b1, 1);
        if (errors == 0)
            $display("PASS verilog %0s: %0d checks (hold, weak strength, overdrive)", `STR(`CELL), checks);
        else
            $display("FAIL verilog %0s: %0d of %0d checks wrong", `STR(`CELL), errors, checks);
        $finish;
    end
endmodule
