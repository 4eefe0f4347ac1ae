// rotlay_blk: the test block of rotlay_sc. Three ports share one tri-state result bus that
// a bus keeper holds when no port drives it:
//   port P (this module, synthesised by Yosys/abc onto rotlay_sc):
//     p = rot(A[S], SH)        4:1 select, rotate left by SH[0]*1 + SH[1]*2 + SH[2]*4
//   port Q (rotlay_blk_q, hand-written gate level: dual-rail muxes with seldrv drivers):
//     q = rot(A[T], TH)
//   port R (rotlay_blk_r, hand-written: the register file's leaves): two words; at a rising
//     edge of CLK with WE, word WA takes the bus; with RE_N = 0, word RA drives it
//   bus = !RE_N ? word[RA] : !OE_N ? (GNT ? q : p) : held
//   arbiter (here, synthesised): the read port wins; P and Q never drive together
//   RD = bus, SGN_N = !bus[7] (combinational); at every rising edge of CLK: RQ = bus and
//   FQ = {T_N, L_N, K_N, M_N, Z_N, P} of the bus (rotlay_blk_r); ID = 2'b10 (constants: tie cells)
//   RST_N = 0 sets RQ to 8'hf0 at once, whatever CLK does (asynchronous clear of RQ[3:0], set
//   of RQ[7:4]: the flip-flops with a reset and a set, rotlay_blk_r)
// rotl(x,k)[i] = x[(i-k) mod 8].
module rotlay_blk (
  input  [7:0] A0, A1, A2, A3,
  input  [1:0] S,  T,
  input  [2:0] SH, TH,
  input        GNT, OE_N,
  input        CLK, WE, WA, RA, RE_N, RST_N,
  output [7:0] RD,
  output       SGN_N,
  output [7:0] RQ,
  output [5:0] FQ,
  output [1:0] ID
);
  wire [7:0] bus;
  // the arbiter: the read port drives when RE_N=0; else port P when GNT=0, port Q when
  // GNT=1, neither when OE_N
  wire       pe_n = OE_N | GNT | ~RE_N;
  wire       qe_n = OE_N | ~GNT | ~RE_N;
  wire [1:0] rs = {~RE_N & RA, ~RE_N & ~RA};
  wire [1:0] we = {WE & WA, WE & ~WA};
  assign ID = 2'b10;

  // port P: behaviour only; Yosys maps it (abc -liberty, tribuf onto ebufn)
  wire [7:0] op = S[1] ? (S[0] ? A3 : A2) : (S[0] ? A1 : A0);
  wire [7:0] r1 = SH[0] ? {op[6:0], op[7]}   : op;
  wire [7:0] r2 = SH[1] ? {r1[5:0], r1[7:6]} : r1;
  wire [7:0] r3 = SH[2] ? {r2[3:0], r2[7:4]} : r2;
  assign bus = pe_n ? 8'bz : r3;

  rotlay_blk_q q (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .T(T), .TH(TH), .qe_n(qe_n), .bus(bus), .RD(RD), .SGN_N(SGN_N));
  rotlay_blk_r r (.CLK(CLK), .RST_N(RST_N), .we(we), .rs(rs), .bus(bus), .rd(RD), .RQ(RQ), .FQ(FQ));
endmodule
