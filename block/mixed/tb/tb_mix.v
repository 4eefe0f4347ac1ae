// Random-vector check of a rotlay_mix netlist (synthesised or routed) against its
// specification, with the cells' Verilog models (cells/*/*.v).
//   spec: bus = OE_N ? held : GNT ? rot(A[T],TH) : rot(A[S],SH); RD = bus; SGN_N = !bus[7]
// Prints "PASS tb_blk: N vectors" or "FAIL tb_blk: ..." (first 10 mismatches listed).
`timescale 1ns/1ps
module tb_blk;
  reg  [7:0] A0, A1, A2, A3;
  reg  [1:0] S, T;
  reg  [2:0] SH, TH;
  reg        GNT, OE_N;
  wire [7:0] RD;
  wire       SGN_N;
  rotlay_mix dut (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .T(T), .SH(SH), .TH(TH),
                  .GNT(GNT), .OE_N(OE_N), .RD(RD), .SGN_N(SGN_N));

  function [7:0] rotl(input [7:0] x, input integer k);
    rotl = (x << k) | (x >> (8 - k));
  endfunction
  function [7:0] path(input [1:0] sel, input [2:0] sh);
    reg [7:0] op;
    begin
      op = sel == 0 ? A0 : sel == 1 ? A1 : sel == 2 ? A2 : A3;
      path = rotl(op, sh);   // three log stages = rotate by sh
    end
  endfunction

  integer i, errors, n, seed, held_checked;
  reg [7:0] held, exp;
  initial begin
    errors = 0; n = 0; held_checked = 0;
    seed = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n=%d", n)) n = 2000;
    held = 8'hxx;
    for (i = 0; i < n; i = i + 1) begin
      // ~25 % of the vectors test the keeper: the bus is released first, then every
      // other input changes (changing data and enable at once is a race in any keeper)
      if (i >= 4 && ($random(seed) & 3) == 0) begin
        OE_N = 1'b1;
        #5;
      end else
        OE_N = 1'b0;
      {A0, A1, A2, A3} = {$random(seed), $random(seed)};
      {S, T, SH, TH, GNT} = $random(seed);
      #5;
      if (!OE_N) held = GNT ? path(T, TH) : path(S, SH);
      else held_checked = held_checked + 1;
      exp = held;
      if (RD !== exp || SGN_N !== ~exp[7]) begin
        errors = errors + 1;
        if (errors <= 10)
          $display("MISMATCH vec %0d: S=%d SH=%d T=%d TH=%d GNT=%b OE_N=%b A=%h %h %h %h: RD=%b SGN_N=%b, expected %b %b",
                   i, S, SH, T, TH, GNT, OE_N, A0, A1, A2, A3, RD, SGN_N, exp, ~exp[7]);
      end
    end
    if (errors == 0) $display("PASS tb_blk: %0d vectors (%0d with the bus held by the keeper)", n, held_checked);
    else $display("FAIL tb_blk: %0d of %0d vectors wrong", errors, n);
    $finish;
  end
endmodule
