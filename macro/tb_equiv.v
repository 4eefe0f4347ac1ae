// The structural macro against the behaviour: every select and shift amount, enable
// both ways, random operands; a released bus must keep its last value.
// iverilog -DWIDTH=<W> -DDUT=<macro> (default 8, rotlay_dp8; rotlay_dp8_sd is the dense one).
`timescale 1ns/1ps
`ifndef WIDTH
`define WIDTH 8
`endif
`ifndef DUT
`define DUT rotlay_dp8
`endif
module tb_equiv;
  parameter WIDTH = `WIDTH;
  reg [WIDTH-1:0] A0, A1, A2, A3;
  reg [1:0] S;
  reg [2:0] SH;
  reg OE_N;
  wire [WIDTH-1:0] Ys, Yb;
  `DUT dut (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .SH(SH), .OE_N(OE_N), .Y(Ys));
  rotlay_dp_behav #(.WIDTH(WIDTH)) ref_ (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .SH(SH), .OE_N(OE_N), .Y(Yb));
  integer i, s, sh, errors = 0, checks = 0;
  initial begin
    for (i = 0; i < 40; i = i + 1)
      for (s = 0; s < 4; s = s + 1)
        for (sh = 0; sh < 8; sh = sh + 1) begin
          A0 = {$random, $random}; A1 = {$random, $random}; A2 = {$random, $random}; A3 = {$random, $random};
          S = s; SH = sh; OE_N = 0;
          #10;
          checks = checks + 1;
          if (Ys !== Yb) begin
            errors = errors + 1;
            if (errors < 10) $display("MISMATCH S=%0d SH=%0d A0=%h A1=%h A2=%h A3=%h: structural %h behaviour %h", S, SH, A0, A1, A2, A3, Ys, Yb);
          end
          OE_N = 1;   // released: both keep the value
          #10;
          checks = checks + 1;
          if (Ys !== Yb) begin
            errors = errors + 1;
            if (errors < 10) $display("MISMATCH released: structural %h behaviour %h", Ys, Yb);
          end
        end
    $display("%0d checks, %0d mismatches", checks, errors);
    if (errors) $fatal(1, "structural netlist differs from the behaviour");
    $finish;
  end
endmodule
