// rotlay_mix_q: hand-written gate-level part of rotlay_blk. It holds the cells that
// synthesis must not (dual-rail mux2_1/mux2i_1/mux4_1, which assume S_B = !S, driven by
// seldrv_1) or cannot (bushold_1, einvn_1/einvp_1) produce, and inv/buf drives with a job:
//   port Q:  qop = A[T] (mux4_1), q1 = rotl(qop,1)/qop (mux2_1, TH[0]),
//            q2 = rotl(q1,2)/q1 (mux2_1, TH[1]),
//            q3n = !(rotl(q2,4)/q2) (TH[2]): even bits mux2i_1 (dual rail), odd bits
//            mux2is_1 (single rail, select buffered by buf_1);
//            bus = !q3n through einvn_1 (even bits, TE_B = qe_n via buf_4) and
//            einvp_1 (odd bits, TE = !qe_n via inv_4); qe_n comes from the synthesised
//            arbiter in rotlay_blk.
//   bus keeper: bushold_1 on every bus bit.  read-out: RD = buf_2(bus), SGN_N = inv_2(bus[7]).
module rotlay_mix_q (
  input  [7:0] A0, A1, A2, A3,
  input  [1:0] T,
  input  [2:0] TH,
  input        qe_n,
  inout  [7:0] bus,
  output [7:0] RD,
  output       SGN_N
);
  wire t0, t0_b, t1, t1_b, th0, th0_b, th1, th1_b, th2, th2_b, th2s;
  wire qe_nb, qe;
  wire [7:0] qop, q1, q2, q3n;

  // select drivers (matched true/complement rails for the dual-rail muxes)
  rotlay_sd__seldrv_1 dt0  (.A(T[0]),  .X(t0),  .X_B(t0_b));
  rotlay_sd__seldrv_1 dt1  (.A(T[1]),  .X(t1),  .X_B(t1_b));
  rotlay_sd__seldrv_1 dth0 (.A(TH[0]), .X(th0), .X_B(th0_b));
  rotlay_sd__seldrv_1 dth1 (.A(TH[1]), .X(th1), .X_B(th1_b));
  rotlay_sd__seldrv_1 dth2 (.A(TH[2]), .X(th2), .X_B(th2_b));
  rotlay_sd__buf_1    bth2 (.A(TH[2]), .X(th2s));

  // enable drivers
  rotlay_sd__buf_4    bqe  (.A(qe_n), .X(qe_nb));
  rotlay_sd__inv_4    iqe  (.A(qe_n), .Y(qe));

  rotlay_sd__inv_2    isgn (.A(bus[7]), .Y(SGN_N));

  // bit 0
  rotlay_sd__mux4s_1   sel0 (.A0(A0[0]), .A1(A1[0]), .A2(A2[0]), .A3(A3[0]), .S0(t0), .S1(t1), .Y(qop[0]));
  rotlay_sd__mux2_1   sha0 (.A0(qop[0]), .A1(qop[7]), .S(th0), .S_B(th0_b), .Y(q1[0]));
  rotlay_sd__mux2_1   shb0 (.A0(q1[0]), .A1(q1[6]), .S(th1), .S_B(th1_b), .Y(q2[0]));
  rotlay_sd__mux2i_1  shc0 (.A0(q2[0]), .A1(q2[4]), .S(th2), .S_B(th2_b), .Y(q3n[0]));
  rotlay_sd__einvn_1  drv0 (.A(q3n[0]), .TE_B(qe_nb), .Z(bus[0]));
  rotlay_sd__bushold_1 hold0 (.A(bus[0]));
  rotlay_sd__buf_2    rd0 (.A(bus[0]), .X(RD[0]));
  // bit 1
  rotlay_sd__mux4s_1   sel1 (.A0(A0[1]), .A1(A1[1]), .A2(A2[1]), .A3(A3[1]), .S0(t0), .S1(t1), .Y(qop[1]));
  rotlay_sd__mux2_1   sha1 (.A0(qop[1]), .A1(qop[0]), .S(th0), .S_B(th0_b), .Y(q1[1]));
  rotlay_sd__mux2_1   shb1 (.A0(q1[1]), .A1(q1[7]), .S(th1), .S_B(th1_b), .Y(q2[1]));
  rotlay_sd__mux2is_1 shc1 (.A0(q2[1]), .A1(q2[5]), .S(th2s), .Y(q3n[1]));
  rotlay_sd__einvp_1  drv1 (.A(q3n[1]), .TE(qe), .Z(bus[1]));
  rotlay_sd__bushold_1 hold1 (.A(bus[1]));
  rotlay_sd__buf_2    rd1 (.A(bus[1]), .X(RD[1]));
  // bit 2
  rotlay_sd__mux4s_1   sel2 (.A0(A0[2]), .A1(A1[2]), .A2(A2[2]), .A3(A3[2]), .S0(t0), .S1(t1), .Y(qop[2]));
  rotlay_sd__mux2_1   sha2 (.A0(qop[2]), .A1(qop[1]), .S(th0), .S_B(th0_b), .Y(q1[2]));
  rotlay_sd__mux2_1   shb2 (.A0(q1[2]), .A1(q1[0]), .S(th1), .S_B(th1_b), .Y(q2[2]));
  rotlay_sd__mux2i_1  shc2 (.A0(q2[2]), .A1(q2[6]), .S(th2), .S_B(th2_b), .Y(q3n[2]));
  rotlay_sd__einvn_1  drv2 (.A(q3n[2]), .TE_B(qe_nb), .Z(bus[2]));
  rotlay_sd__bushold_1 hold2 (.A(bus[2]));
  rotlay_sd__buf_2    rd2 (.A(bus[2]), .X(RD[2]));
  // bit 3
  rotlay_sd__mux4s_1   sel3 (.A0(A0[3]), .A1(A1[3]), .A2(A2[3]), .A3(A3[3]), .S0(t0), .S1(t1), .Y(qop[3]));
  rotlay_sd__mux2_1   sha3 (.A0(qop[3]), .A1(qop[2]), .S(th0), .S_B(th0_b), .Y(q1[3]));
  rotlay_sd__mux2_1   shb3 (.A0(q1[3]), .A1(q1[1]), .S(th1), .S_B(th1_b), .Y(q2[3]));
  rotlay_sd__mux2is_1 shc3 (.A0(q2[3]), .A1(q2[7]), .S(th2s), .Y(q3n[3]));
  rotlay_sd__einvp_1  drv3 (.A(q3n[3]), .TE(qe), .Z(bus[3]));
  rotlay_sd__bushold_1 hold3 (.A(bus[3]));
  rotlay_sd__buf_2    rd3 (.A(bus[3]), .X(RD[3]));
  // bit 4
  rotlay_sd__mux4s_1   sel4 (.A0(A0[4]), .A1(A1[4]), .A2(A2[4]), .A3(A3[4]), .S0(t0), .S1(t1), .Y(qop[4]));
  rotlay_sd__mux2_1   sha4 (.A0(qop[4]), .A1(qop[3]), .S(th0), .S_B(th0_b), .Y(q1[4]));
  rotlay_sd__mux2_1   shb4 (.A0(q1[4]), .A1(q1[2]), .S(th1), .S_B(th1_b), .Y(q2[4]));
  rotlay_sd__mux2i_1  shc4 (.A0(q2[4]), .A1(q2[0]), .S(th2), .S_B(th2_b), .Y(q3n[4]));
  rotlay_sd__einvn_1  drv4 (.A(q3n[4]), .TE_B(qe_nb), .Z(bus[4]));
  rotlay_sd__bushold_1 hold4 (.A(bus[4]));
  rotlay_sd__buf_2    rd4 (.A(bus[4]), .X(RD[4]));
  // bit 5
  rotlay_sd__mux4s_1   sel5 (.A0(A0[5]), .A1(A1[5]), .A2(A2[5]), .A3(A3[5]), .S0(t0), .S1(t1), .Y(qop[5]));
  rotlay_sd__mux2_1   sha5 (.A0(qop[5]), .A1(qop[4]), .S(th0), .S_B(th0_b), .Y(q1[5]));
  rotlay_sd__mux2_1   shb5 (.A0(q1[5]), .A1(q1[3]), .S(th1), .S_B(th1_b), .Y(q2[5]));
  rotlay_sd__mux2is_1 shc5 (.A0(q2[5]), .A1(q2[1]), .S(th2s), .Y(q3n[5]));
  rotlay_sd__einvp_1  drv5 (.A(q3n[5]), .TE(qe), .Z(bus[5]));
  rotlay_sd__bushold_1 hold5 (.A(bus[5]));
  rotlay_sd__buf_2    rd5 (.A(bus[5]), .X(RD[5]));
  // bit 6
  rotlay_sd__mux4s_1   sel6 (.A0(A0[6]), .A1(A1[6]), .A2(A2[6]), .A3(A3[6]), .S0(t0), .S1(t1), .Y(qop[6]));
  rotlay_sd__mux2_1   sha6 (.A0(qop[6]), .A1(qop[5]), .S(th0), .S_B(th0_b), .Y(q1[6]));
  rotlay_sd__mux2_1   shb6 (.A0(q1[6]), .A1(q1[4]), .S(th1), .S_B(th1_b), .Y(q2[6]));
  rotlay_sd__mux2i_1  shc6 (.A0(q2[6]), .A1(q2[2]), .S(th2), .S_B(th2_b), .Y(q3n[6]));
  rotlay_sd__einvn_1  drv6 (.A(q3n[6]), .TE_B(qe_nb), .Z(bus[6]));
  rotlay_sd__bushold_1 hold6 (.A(bus[6]));
  rotlay_sd__buf_2    rd6 (.A(bus[6]), .X(RD[6]));
  // bit 7
  rotlay_sd__mux4s_1   sel7 (.A0(A0[7]), .A1(A1[7]), .A2(A2[7]), .A3(A3[7]), .S0(t0), .S1(t1), .Y(qop[7]));
  rotlay_sd__mux2_1   sha7 (.A0(qop[7]), .A1(qop[6]), .S(th0), .S_B(th0_b), .Y(q1[7]));
  rotlay_sd__mux2_1   shb7 (.A0(q1[7]), .A1(q1[5]), .S(th1), .S_B(th1_b), .Y(q2[7]));
  rotlay_sd__mux2is_1 shc7 (.A0(q2[7]), .A1(q2[3]), .S(th2s), .Y(q3n[7]));
  rotlay_sd__einvp_1  drv7 (.A(q3n[7]), .TE(qe), .Z(bus[7]));
  rotlay_sd__bushold_1 hold7 (.A(bus[7]));
  rotlay_sd__buf_2    rd7 (.A(bus[7]), .X(RD[7]));
endmodule
