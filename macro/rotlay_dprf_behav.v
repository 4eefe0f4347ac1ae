// Behaviour of rotlay_dprf<WIDTH> (issue 19): the datapath of rotlay_dp<WIDTH> and a
// register file of 8 words x WIDTH bits on the same tri-state result bus. Written by hand
// from the specification; the structural netlist (macro/rotlay_dprf8.v, written by
// `rotlay assemble` from macro/slice_dprf.txt) must match it (macro/tb_dprf.v).
//   OE_N = 0: Y = rotl(A[S], SH) (the datapath);
//   on the rising edge of CLK, if WE: word WA takes WD (no reset: unknown until written);
//   RE_N = 0: Y = word RA (combinational from RA and the stored word);
//   OE_N = 0 and RE_N = 0: a bus conflict: Y is X and the model says so (`conflicts`
//   counts them, for the bench);
//   neither: the bus keeper holds the last driven value.
`timescale 1ns/1ps
module rotlay_dprf_behav #(parameter WIDTH = 8) (
  input  [WIDTH-1:0] A0, A1, A2, A3,
  input  [1:0] S,
  input  [2:0] SH,
  input  OE_N,
  input  CLK,
  input  WE,
  input  [2:0] WA,
  input  [WIDTH-1:0] WD,
  input  [2:0] RA,
  input  RE_N,
  output [WIDTH-1:0] Y
);
  function [WIDTH-1:0] rotl(input [WIDTH-1:0] x, input integer k);
    rotl = (x << (k % WIDTH)) | (x >> ((WIDTH - k % WIDTH) % WIDTH));
  endfunction
  wire [WIDTH-1:0] op = S == 2'd0 ? A0 : S == 2'd1 ? A1 : S == 2'd2 ? A2 : A3;
  wire [WIDTH-1:0] shifted = rotl(op, SH);

  reg [WIDTH-1:0] word [0:7];
  always @(posedge CLK) if (WE) word[WA] <= WD;
  wire [WIDTH-1:0] read = word[RA];

  wire conflict = !OE_N && !RE_N;
  integer conflicts = 0;
  always @(posedge conflict) begin
    conflicts = conflicts + 1;
    $display("%0t ns rotlay_dprf_behav: bus conflict (OE_N = 0 and RE_N = 0): Y is X", $time);
  end
  // The bus keeper holds the last driven value when nothing drives the bus.
  reg [WIDTH-1:0] held;
  always @(*)
    if (conflict) held = {WIDTH{1'bx}};
    else if (!OE_N) held = shifted;
    else if (!RE_N) held = read;
  assign Y = conflict ? {WIDTH{1'bx}} : !OE_N ? shifted : !RE_N ? read : {WIDTH{1'bz}};
  assign (weak0, weak1) Y = held;
endmodule
