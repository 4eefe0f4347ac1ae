// rotlay_use against its specification, cycle by cycle: inputs are registered, the macro
// computes Y = rot(A[S], SH) (or keeps the last driven value when OE_N = 1: bus keeper),
// and Q / PAR register Y and ^Y.  Run on the RTL and on ORFS's routed 6_final.v, in both
// cases with the macro's structural netlist (macro/rotlay_dp<W>.v) and its leaf models.
// Width from the define ROTLAY_W (default 8), as rotlay_use.v.
`timescale 1ns/1ps
`ifndef ROTLAY_W
`define ROTLAY_W 8
`endif
module tb_use;
  localparam W = `ROTLAY_W;
  reg clk = 0;
  reg [W-1:0] a0, a1, a2, a3;
  reg [1:0] s;
  reg [2:0] sh;
  reg oe_n;
  wire [W-1:0] q;
  wire par;
  rotlay_use dut (.clk(clk), .a0(a0), .a1(a1), .a2(a2), .a3(a3), .s(s), .sh(sh), .oe_n(oe_n),
                  .q(q), .par(par));
  function [W-1:0] rotl(input [W-1:0] x, input integer k);
    rotl = (x << k) | (x >> ((W - k) % W));
  endfunction
  function [W-1:0] spec(input [W-1:0] a0, a1, a2, a3, input [1:0] s, input [2:0] sh);
    reg [W-1:0] op;
    begin
      op = s == 0 ? a0 : s == 1 ? a1 : s == 2 ? a2 : a3;
      if (sh[0]) op = rotl(op, 1);
      if (sh[1]) op = rotl(op, 2);
      if (sh[2]) op = rotl(op, 4);
      spec = op;
    end
  endfunction
  always #5 clk = ~clk;
  reg [W-1:0] held, exp_q1, exp_q2;
  reg valid1 = 0, valid2 = 0;
  integer i, errors = 0, checks = 0, released = 0;
  initial begin
    held = {W{1'bx}};
    for (i = 0; i < 3000; i = i + 1) begin
      @(negedge clk);
      // check what the previous inputs produced (two clock edges of latency)
      if (valid2) begin
        checks = checks + 1;
        if (q !== exp_q2 || par !== ^exp_q2) begin
          errors = errors + 1;
          if (errors < 10) $display("MISMATCH cycle %0d: q=%h par=%b expected %h %b", i, q, par, exp_q2, ^exp_q2);
        end
      end
      a0 = {$random, $random}; a1 = {$random, $random}; a2 = {$random, $random}; a3 = {$random, $random};
      s = $random; sh = $random;
      oe_n = (i > 2) && ($random % 4 == 0);   // a quarter of the cycles: bus released, keeper holds
      if (!oe_n) held = spec(a0, a1, a2, a3, s, sh); else released = released + 1;
      exp_q2 = exp_q1; valid2 = valid1;
      exp_q1 = held;   valid1 = 1;
    end
    $display("%0d checks, %0d with the bus released, %0d mismatches", checks, released, errors);
    if (errors == 0 && checks > 2900) $display("PASS tb_use"); else $display("FAIL tb_use");
    $finish;
  end
endmodule
