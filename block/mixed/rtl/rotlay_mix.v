// rotlay_mix: the mixed block (block/mixed) of kit cells and rotlay_sd cells: the test block
// rotlay_blk as it was before its clock and register file. Two read ports of four 8-bit operands
// share one tri-state result bus that a bus keeper holds when no port drives it.
//   port P (this module, synthesised by Yosys/abc onto rotlay_sc):
//     p = rot(A[S], SH)        4:1 select, rotate left by SH[0]*1 + SH[1]*2 + SH[2]*4
//   port Q (rotlay_mix_q, hand-written gate level: dual-rail muxes with seldrv drivers):
//     q = rot(A[T], TH)
//   bus = OE_N ? held : (GNT ? q : p)
//   arbiter (here, synthesised): pe_n = OE_N | GNT, qe_n = OE_N | !GNT: never both enabled
//   RD = bus, SGN_N = !bus[7]
// rotl(x,k)[i] = x[(i-k) mod 8].
module rotlay_mix (
  input  [7:0] A0, A1, A2, A3,
  input  [1:0] S,  T,
  input  [2:0] SH, TH,
  input        GNT, OE_N,
  output [7:0] RD,
  output       SGN_N
);
  wire [7:0] bus;
  // the arbiter: port P drives when GNT=0, port Q when GNT=1, neither when OE_N
  wire       pe_n = OE_N | GNT;
  wire       qe_n = OE_N | ~GNT;

  // port P: behaviour only; Yosys maps it (abc -liberty, tribuf onto ebufn)
  wire [7:0] op = S[1] ? (S[0] ? A3 : A2) : (S[0] ? A1 : A0);
  wire [7:0] r1 = SH[0] ? {op[6:0], op[7]}   : op;
  wire [7:0] r2 = SH[1] ? {r1[5:0], r1[7:6]} : r1;
  wire [7:0] r3 = SH[2] ? {r2[3:0], r2[7:4]} : r2;
  assign bus = pe_n ? 8'bz : r3;

  rotlay_mix_q q (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .T(T), .TH(TH), .qe_n(qe_n), .bus(bus), .RD(RD), .SGN_N(SGN_N));
endmodule
