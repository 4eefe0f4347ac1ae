// The structural rotlay_dprf<W> against its behaviour (macro/rotlay_dprf_behav.v): writes
// every word (and a write with WE = 0 that must change nothing), reads every word back,
// shifts every S and SH, hands the bus over between the shifter, the read port and the
// keeper, and drives a conflict, which the behaviour must report and which must leave the
// structural bus X exactly where the two drivers disagree.
// Write inputs change only while CLK is low (after the falling edge), within the macro's
// setup and hold (the master latch is open while CLK = 0, the word latches in the high
// phase).  iverilog -DWIDTH=<W> -DDUT=<macro> (default 8, rotlay_dprf8).
`timescale 1ns/1ps
`ifndef WIDTH
`define WIDTH 8
`endif
`ifndef DUT
`define DUT rotlay_dprf8
`endif
module tb_dprf;
  parameter WIDTH = `WIDTH;
  reg [WIDTH-1:0] A0, A1, A2, A3, WD;
  reg [1:0] S;
  reg [2:0] SH, WA, RA;
  reg OE_N = 1, RE_N = 1, CLK = 0, WE = 0;
  wire [WIDTH-1:0] Ys, Yb;
  reg [WIDTH-1:0] mem [0:7];   // what each word was written
  `DUT dut (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .SH(SH), .OE_N(OE_N), .CLK(CLK), .WE(WE), .WA(WA),
            .WD(WD), .RA(RA), .RE_N(RE_N), .Y(Ys));
  rotlay_dprf_behav #(.WIDTH(WIDTH)) ref_ (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .SH(SH), .OE_N(OE_N),
            .CLK(CLK), .WE(WE), .WA(WA), .WD(WD), .RA(RA), .RE_N(RE_N), .Y(Yb));
  integer i, w, s, sh, errors = 0, checks = 0, seen, k;

  task check(input [WIDTH-1:0] want, input [8*40-1:0] what);
    begin
      checks = checks + 1;
      if (Ys !== Yb || Yb !== want) begin
        errors = errors + 1;
        if (errors < 10) $display("MISMATCH %0s: structural %h behaviour %h expected %h", what, Ys, Yb, want);
      end
    end
  endtask
  // a released bus: the keeper holds it; a baseline without keeper (-DNO_KEEPER, the
  // RTL of compare/dprf) leaves it floating
  task released(input [WIDTH-1:0] want, input [8*40-1:0] what);
    begin
`ifdef NO_KEEPER
      checks = checks + 1;
      if (Ys !== {WIDTH{1'bz}} || Yb !== want) begin
        errors = errors + 1;
        if (errors < 10) $display("MISMATCH %0s: structural %h (not floating) behaviour %h expected %h", what, Ys, Yb, want);
      end
`else
      check(want, what);
`endif
    end
  endtask
  // one clock cycle: rising edge at +5, falling at +10; write inputs set in the low phase
  task cycle(input we, input [2:0] wa, input [WIDTH-1:0] wd);
    begin
      WE = we; WA = wa; WD = wd;
      #5 CLK = 1;
      #5 CLK = 0;
      #1 WE = 0; WA = ~wa; WD = ~wd;   // changes after the falling edge: nothing is written
    end
  endtask
  task random_operands;
    begin
      A0 = {$random, $random}; A1 = {$random, $random}; A2 = {$random, $random}; A3 = {$random, $random};
    end
  endtask

  initial begin
    random_operands; S = 0; SH = 0; RA = 0; WA = 0; WD = 0;
    #10;
    for (k = 0; k < 3; k = k + 1) begin
      // write every word (in a shuffled order), and a write with WE = 0 in between
      for (w = 0; w < 8; w = w + 1) begin
        mem[w ^ (3 * k)] = {$random, $random};
        cycle(1, w ^ (3 * k), mem[w ^ (3 * k)]);
        cycle(0, w, {$random, $random});
      end
      // read every word back, then let the keeper hold it
      for (w = 0; w < 8; w = w + 1) begin
        RA = w; RE_N = 0; #5; check(mem[w], "read");
        RE_N = 1; #5; released(mem[w], "released after read");
      end
      // the shifter: every select and shift, the bus handed to the read port and back
      for (s = 0; s < 4; s = s + 1)
        for (sh = 0; sh < 8; sh = sh + 1) begin
          random_operands; S = s; SH = sh; OE_N = 0; #5; check(ref_.shifted, "shift");
          OE_N = 1; #5; released(ref_.shifted, "released after shift");
          RA = (s * 8 + sh) % 8; RE_N = 0; #5; check(mem[RA], "read after shift");
          RE_N = 1; OE_N = 0; #5; check(ref_.shifted, "shift after read");
          OE_N = 1; #5;
        end
      // a conflict: reported by the behaviour; the structural bus is X where they differ
      random_operands; RA = k; OE_N = 0; #5;
      seen = ref_.conflicts;
      RE_N = 0; #5;
      checks = checks + 1;
      if (ref_.conflicts != seen + 1 || Yb !== {WIDTH{1'bx}}) begin
        errors = errors + 1; $display("MISMATCH conflict: behaviour reported %0d, Y %h", ref_.conflicts - seen, Yb);
      end
`ifndef NO_KEEPER   // the baseline RTL resolves a conflict by priority: not checked there
      for (i = 0; i < WIDTH; i = i + 1) begin
        checks = checks + 1;
        if ((ref_.shifted[i] === mem[k][i]) ? Ys[i] !== mem[k][i] : Ys[i] !== 1'bx) begin
          errors = errors + 1; $display("MISMATCH conflict bit %0d: structural %b (shifter %b, word %b)", i, Ys[i], ref_.shifted[i], mem[k][i]);
        end
      end
`endif
      // the read port lets go first: a bus released straight from a conflict holds an
      // unknown level, and Icarus does not settle a keeper holding X through a tran
      RE_N = 1; #5; check(ref_.shifted, "shift after conflict");
      OE_N = 1; #5; released(ref_.shifted, "released after conflict");
      RE_N = 0; #5; check(mem[k], "read after conflict");
      RE_N = 1; #5;
    end
    $display("%0d checks, %0d mismatches", checks, errors);
    if (errors) $fatal(1, "structural netlist differs from the behaviour");
    $finish;
  end
endmodule
