// rotlay_blk_r: hand-written gate-level part of rotlay_blk with the clocked and the register
// file's cells, and the gates a synthesis tool may or may not pick (each used once by hand,
// so that the block uses every row cell whatever abc chooses):
//   clock tree:  CLK -> clkbuf_1 (ck_r) -> clkbuf_4 (ck_a: the 14 registers) and clkbuf_1
//                (ck_b: the register file's three rail drivers).
//   register file port R, 2 words x 8 bits (the leaves of issue 19's array):
//     per bit one master latch (lat_1, open while CLK = 0, gate rails from a seldrv_1 of
//     CLK) holding bus[i] from the rising edge, and a column inverter (inv_1) onto the
//     bit's write line wd[i] (restores the polarity: the master gives !bus);
//     per word a write clock driver (wckdrv_1: WCK = CLK & we[w] latched while CLK = 0)
//     whose WCK/WCK_B open the word's lat_1 bits during the high phase (they store wd);
//     per word a read select driver (seldrv_1 on rs[w]) whose X/X_B enable the word's
//     einvd_1 read ports: bus[i] = !Q_N = the stored bit.
//     So: at a rising edge of CLK with we[w], word w takes the bus; with rs[w] it drives it.
//   flags of the bus (combinational): P = ^bus (xor2/xnor2 tree), Z_N = !(bus == 0)
//     (nor3, nor3, nor2, nand3), M_N = !maj(bus[0], bus[1], bus[2]) (or2, and2, a21oi),
//     K_N = !((bus[3] | bus[4]) & bus[5]) (o21ai), L_N = !((bus[5] & bus[6] & bus[7]) | bus[0])
//     (a31oi), T_N = !(bus[6] & bus[7]) (nand2);
//   registers on ck_a: RQ = bus, FQ = {T_N, L_N, K_N, M_N, Z_N, P} at the rising edge (FQ:
//   dff_1); RST_N = 0 clears RQ[3:0] (dfrtp_1) and sets RQ[7:4] (dfstp_1) at once.
//   Every reader here (master latches, flags, RQ) takes the bus through port Q's buf_2 (RD):
//   eleven more loads on each bus bit gave it a 2.1 ns edge at tt (max_transition 1.5 ns) and
//   the synthesised ebufn_1 0.06 pF (max_capacitance 0.05 at ss).
module rotlay_blk_r (
  input        CLK,
  input        RST_N,       // asynchronous: RQ = 8'hf0 while low
  input  [1:0] we,          // write word w at the rising edge (decoded by rotlay_blk)
  input  [1:0] rs,          // word w drives the bus (decoded by rotlay_blk; at most one)
  inout  [7:0] bus,
  input  [7:0] rd,          // the buffered bus (port Q's buf_2, RD): what the readers here take
  output [7:0] RQ,
  output [5:0] FQ
);
  wire ck_r, ck_a, ck_b, ck_m, ck_m_b;
  wire [7:0] mq_n, wd, q0_n, q1_n;
  wire [1:0] wck, wck_b, re, re_b;
  wire x01, x23, n45, n67, x03, x47, p;
  wire z0, z1, z2, z_n;
  wire o01, a2, m_n, k_n, l_n, t_n;

  // clock tree
  rotlay_sc__clkbuf_1 ckr  (.A(CLK), .X(ck_r));
  rotlay_sc__clkbuf_4 cka  (.A(ck_r), .X(ck_a));
  rotlay_sc__clkbuf_1 ckb  (.A(ck_r), .X(ck_b));

  // register file: master latch rails, word clocks, read selects
  rotlay_sc__seldrv_1 dckm (.A(ck_b), .X(ck_m), .X_B(ck_m_b));
  rotlay_sc__wckdrv_1 wck0 (.CLK(ck_b), .WE(we[0]), .WCK(wck[0]), .WCK_B(wck_b[0]));
  rotlay_sc__wckdrv_1 wck1 (.CLK(ck_b), .WE(we[1]), .WCK(wck[1]), .WCK_B(wck_b[1]));
  rotlay_sc__seldrv_1 drs0 (.A(rs[0]), .X(re[0]), .X_B(re_b[0]));
  rotlay_sc__seldrv_1 drs1 (.A(rs[1]), .X(re[1]), .X_B(re_b[1]));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : b
      // master: open while CLK = 0 (G = !CLK), holds bus[i] from the rising edge
      rotlay_sc__lat_1   mst (.D(rd[i]), .G(ck_m_b), .G_B(ck_m), .Q_N(mq_n[i]));
      rotlay_sc__inv_1   col (.A(mq_n[i]), .Y(wd[i]));
      // words: open while WCK = 1 (the high phase of a written word's clock)
      rotlay_sc__lat_1   w0  (.D(wd[i]), .G(wck[0]), .G_B(wck_b[0]), .Q_N(q0_n[i]));
      rotlay_sc__lat_1   w1  (.D(wd[i]), .G(wck[1]), .G_B(wck_b[1]), .Q_N(q1_n[i]));
      rotlay_sc__einvd_1 rd0 (.A(q0_n[i]), .E(re[0]), .E_B(re_b[0]), .Z(bus[i]));
      rotlay_sc__einvd_1 rd1 (.A(q1_n[i]), .E(re[1]), .E_B(re_b[1]), .Z(bus[i]));
    end
    // the bus register: its low half cleared, its high half set by RST_N
    for (i = 0; i < 4; i = i + 1) begin : rl
      rotlay_sc__dfrtp_1 rq  (.D(rd[i]), .CLK(ck_a), .RESET_B(RST_N), .Q(RQ[i]));
    end
    for (i = 4; i < 8; i = i + 1) begin : rh
      rotlay_sc__dfstp_1 rq  (.D(rd[i]), .CLK(ck_a), .SET_B(RST_N), .Q(RQ[i]));
    end
  endgenerate

  // flags
  rotlay_sc__xor2_1  px01 (.A(rd[0]), .B(rd[1]), .X(x01));
  rotlay_sc__xor2_1  px23 (.A(rd[2]), .B(rd[3]), .X(x23));
  rotlay_sc__xnor2_1 px45 (.A(rd[4]), .B(rd[5]), .Y(n45));
  rotlay_sc__xnor2_1 px67 (.A(rd[6]), .B(rd[7]), .Y(n67));
  rotlay_sc__xor2_1  px03 (.A(x01), .B(x23), .X(x03));
  rotlay_sc__xor2_1  px47 (.A(n45), .B(n67), .X(x47));   // !a ^ !b = a ^ b
  rotlay_sc__xor2_1  px07 (.A(x03), .B(x47), .X(p));
  rotlay_sc__nor3_1  pz0  (.A(rd[0]), .B(rd[1]), .C(rd[2]), .Y(z0));
  rotlay_sc__nor3_1  pz1  (.A(rd[3]), .B(rd[4]), .C(rd[5]), .Y(z1));
  rotlay_sc__nor2_1  pz2  (.A(rd[6]), .B(rd[7]), .Y(z2));
  rotlay_sc__nand3_1 pz   (.A(z0), .B(z1), .C(z2), .Y(z_n));
  rotlay_sc__or2_1   pm0  (.A(rd[0]), .B(rd[1]), .X(o01));
  rotlay_sc__and2_1  pm1  (.A(rd[2]), .B(o01), .X(a2));
  rotlay_sc__a21oi_1 pm   (.A1(rd[0]), .A2(rd[1]), .B1(a2), .Y(m_n));
  rotlay_sc__o21ai_1 pk   (.A1(rd[3]), .A2(rd[4]), .B1(rd[5]), .Y(k_n));
  rotlay_sc__a31oi_1 pl   (.A1(rd[5]), .A2(rd[6]), .A3(rd[7]), .B1(rd[0]), .Y(l_n));
  rotlay_sc__nand2_1 pt   (.A(rd[6]), .B(rd[7]), .Y(t_n));
  rotlay_sc__dff_1   fq0  (.D(p),   .CLK(ck_a), .Q(FQ[0]));
  rotlay_sc__dff_1   fq1  (.D(z_n), .CLK(ck_a), .Q(FQ[1]));
  rotlay_sc__dff_1   fq2  (.D(m_n), .CLK(ck_a), .Q(FQ[2]));
  rotlay_sc__dff_1   fq3  (.D(k_n), .CLK(ck_a), .Q(FQ[3]));
  rotlay_sc__dff_1   fq4  (.D(l_n), .CLK(ck_a), .Q(FQ[4]));
  rotlay_sc__dff_1   fq5  (.D(t_n), .CLK(ck_a), .Q(FQ[5]));

  // decoupling beside the clock tree (keep: an instance without signal pins)
  (* keep *) rotlay_sc__decap_7 dcap ();
endmodule
