// Cycle check of a rotlay_blk netlist (synthesised or routed) against its specification,
// with the cells' Verilog models (cells/*/*.v).
//   spec: bus = !RE_N ? word[RA] : !OE_N ? (GNT ? rot(A[T],TH) : rot(A[S],SH)) : held
//         RD = bus; SGN_N = !bus[7]; ID = 2'b10
//         at every rising edge of CLK: RQ = bus, FQ = {T_N, L_N, K_N, M_N, Z_N, P}(bus), and
//         with WE word[WA] = bus; RQ = 8'hf0 at once while RST_N = 0 (asynchronous)
//   flags: P = ^bus; Z_N = |bus; M_N = !maj(bus[0], bus[1], bus[2]);
//          K_N = !((bus[3] | bus[4]) & bus[5]); L_N = !((bus[5] & bus[6] & bus[7]) | bus[0]);
//          T_N = !(bus[6] & bus[7])
// Each cycle: inputs change while CLK is low (about a quarter of the cycles release the bus
// first, to test the keepers; a word is read only after it was written), the combinational
// outputs are checked, CLK rises, the registered outputs are checked, CLK falls.
// In about one cycle of eight RST_N falls while CLK is low (RQ checked at once, and again
// after the rising edge when it is held across it) and rises again mid-cycle, away from the
// clock edges (recovery and removal: the Liberty's).
// Prints "PASS tb_blk: N cycles ..." or "FAIL tb_blk: ..." (first 10 mismatches listed).
`timescale 1ns/1ps
module tb_blk;
  reg  [7:0] A0, A1, A2, A3;
  reg  [1:0] S, T;
  reg  [2:0] SH, TH;
  reg        GNT, OE_N, CLK, WE, WA, RA, RE_N, RST_N;
  wire [7:0] RD, RQ;
  wire       SGN_N;
  wire [5:0] FQ;
  wire [1:0] ID;
  rotlay_blk dut (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .T(T), .SH(SH), .TH(TH),
                  .GNT(GNT), .OE_N(OE_N), .CLK(CLK), .WE(WE), .WA(WA), .RA(RA), .RE_N(RE_N), .RST_N(RST_N),
                  .RD(RD), .SGN_N(SGN_N), .RQ(RQ), .FQ(FQ), .ID(ID));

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
  function [5:0] flags(input [7:0] b);
    flags = {~(b[6] & b[7]), ~((b[5] & b[6] & b[7]) | b[0]), ~((b[3] | b[4]) & b[5]),
             ~((b[0] & b[1]) | (b[2] & (b[0] | b[1]))), |b, ^b};
  endfunction

  integer i, errors, n, seed, held_checked, reads, writes, resets, held_resets;
  reg [7:0] held, exp, word [0:1];
  reg [1:0] written;
  reg [7:0] exp_rq;
  reg [5:0] exp_fq;
  task mismatch(input [8*12-1:0] what);
    begin
      errors = errors + 1;
      if (errors <= 10)
        $display("MISMATCH cycle %0d (%0s): S=%d SH=%d T=%d TH=%d GNT=%b OE_N=%b RE_N=%b RA=%b WE=%b WA=%b A=%h %h %h %h: RD=%b SGN_N=%b RQ=%b FQ=%b ID=%b, expected %b %b %b %b 10",
                 i, what, S, SH, T, TH, GNT, OE_N, RE_N, RA, WE, WA, A0, A1, A2, A3, RD, SGN_N, RQ, FQ, ID,
                 exp, ~exp[7], exp_rq, exp_fq);
    end
  endtask
  initial begin
    errors = 0; n = 0; held_checked = 0; reads = 0; writes = 0; written = 0; resets = 0; held_resets = 0;
    seed = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n=%d", n)) n = 2000;
    held = 8'hxx;
    CLK = 0; WE = 0; WA = 0; RA = 0; RE_N = 1; OE_N = 1; GNT = 0; RST_N = 1;
    #5;
    for (i = 0; i < n; i = i + 1) begin
      // inputs change while CLK is low; ~25 % of the cycles release the bus first (changing
      // data and enable at once is a race in any keeper)
      if (i >= 4 && ($random(seed) & 3) == 0) begin
        OE_N = 1'b1; RE_N = 1'b1;
        #5;
      end else begin
        OE_N = 1'b0;
        RA = $random(seed);
        RE_N = !(written[RA] && ($random(seed) & 3) == 0);   // a written word, a quarter of the time
      end
      {A0, A1, A2, A3} = {$random(seed), $random(seed)};
      {S, T, SH, TH, GNT} = $random(seed);
      {WE, WA} = $random(seed);
      #5;
      if (!RE_N) begin held = word[RA]; reads = reads + 1; end
      else if (!OE_N) held = GNT ? path(T, TH) : path(S, SH);
      else held_checked = held_checked + 1;
      exp = held;
      if (RD !== exp || SGN_N !== ~exp[7] || ID !== 2'b10) mismatch("bus");
      // RST_N falls in about one cycle of eight, while CLK is low: RQ = f0 at once
      if (i >= 4 && ($random(seed) & 7) == 0) begin
        RST_N = 0; resets = resets + 1;
        #1;
        exp_rq = 8'hf0;
        if (RQ !== exp_rq) mismatch("reset");
      end
      // the rising edge: registers and (with WE) the addressed word take the bus; RQ stays
      // f0 while RST_N is held
      CLK = 1;
      if (RST_N) exp_rq = exp;
      else held_resets = held_resets + 1;
      exp_fq = flags(exp);
      if (WE) begin word[WA] = exp; written[WA] = 1; writes = writes + 1; end
      #2;
      // a held reset is released mid-cycle (half of them before the falling edge, half after)
      if (!RST_N && ($random(seed) & 1)) RST_N = 1;
      #3;
      if (RQ !== exp_rq || FQ !== exp_fq) mismatch("registers");
      CLK = 0;
      #2;
      RST_N = 1;
      #3;
    end
    if (errors == 0)
      $display("PASS tb_blk: %0d cycles (%0d with the bus held by the keeper, %0d words written, %0d read back, RQ reset %0d times, %0d held across a rising edge)",
               n, held_checked, writes, reads, resets, held_resets);
    else $display("FAIL tb_blk: %0d of %0d cycles wrong", errors, n);
    $finish;
  end
endmodule
