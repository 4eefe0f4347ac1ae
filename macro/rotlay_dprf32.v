// rotlay_dprf32: structural netlist of rotlay_sc leaves, written by `rotlay assemble` from
// macro/slice_dprf.txt (width 32). The behaviour it must have is macro/rotlay_dprf_behav.v.
`timescale 1ns/1ps
module rotlay_dprf32 (A0, A1, A2, A3, S, SH, OE_N, CLK, WE, WA, WD, RA, RE_N, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND
`endif
);
  input [31:0] A0;
  input [31:0] A1;
  input [31:0] A2;
  input [31:0] A3;
  input [1:0] S;
  input [2:0] SH;
  input OE_N;
  input CLK;
  input WE;
  input [2:0] WA;
  input [31:0] WD;
  input [2:0] RA;
  input RE_N;
  output [31:0] Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`else
  supply1 VPWR;
  supply0 VGND;
`endif
  wire ckm_g0;
  wire ckm_g1;
  wire ckm_g2;
  wire ckm_g3;
  wire ckmb_g0;
  wire ckmb_g1;
  wire ckmb_g2;
  wire ckmb_g3;
  wire [31:0] mq_n;
  wire oe_buf_g0;
  wire oe_buf_g1;
  wire oe_buf_g2;
  wire oe_buf_g3;
  wire [31:0] opn;
  wire [31:0] q0_n;
  wire [31:0] q1_n;
  wire [31:0] q2_n;
  wire [31:0] q3_n;
  wire [31:0] q4_n;
  wire [31:0] q5_n;
  wire [31:0] q6_n;
  wire [31:0] q7_n;
  wire [31:0] r2;
  wire [31:0] r3;
  wire ran0_g0;
  wire ran0_g1;
  wire ran0_g2;
  wire ran0_g3;
  wire ran1_g0;
  wire ran1_g1;
  wire ran1_g2;
  wire ran1_g3;
  wire ran2_g0;
  wire ran2_g1;
  wire ran2_g2;
  wire ran2_g3;
  wire re0_g0;
  wire re0_g1;
  wire re0_g2;
  wire re0_g3;
  wire re1_g0;
  wire re1_g1;
  wire re1_g2;
  wire re1_g3;
  wire re2_g0;
  wire re2_g1;
  wire re2_g2;
  wire re2_g3;
  wire re3_g0;
  wire re3_g1;
  wire re3_g2;
  wire re3_g3;
  wire re4_g0;
  wire re4_g1;
  wire re4_g2;
  wire re4_g3;
  wire re5_g0;
  wire re5_g1;
  wire re5_g2;
  wire re5_g3;
  wire re6_g0;
  wire re6_g1;
  wire re6_g2;
  wire re6_g3;
  wire re7_g0;
  wire re7_g1;
  wire re7_g2;
  wire re7_g3;
  wire reb0_g0;
  wire reb0_g1;
  wire reb0_g2;
  wire reb0_g3;
  wire reb1_g0;
  wire reb1_g1;
  wire reb1_g2;
  wire reb1_g3;
  wire reb2_g0;
  wire reb2_g1;
  wire reb2_g2;
  wire reb2_g3;
  wire reb3_g0;
  wire reb3_g1;
  wire reb3_g2;
  wire reb3_g3;
  wire reb4_g0;
  wire reb4_g1;
  wire reb4_g2;
  wire reb4_g3;
  wire reb5_g0;
  wire reb5_g1;
  wire reb5_g2;
  wire reb5_g3;
  wire reb6_g0;
  wire reb6_g1;
  wire reb6_g2;
  wire reb6_g3;
  wire reb7_g0;
  wire reb7_g1;
  wire reb7_g2;
  wire reb7_g3;
  wire rh_n0_g0;
  wire rh_n0_g1;
  wire rh_n0_g2;
  wire rh_n0_g3;
  wire rh_n1_g0;
  wire rh_n1_g1;
  wire rh_n1_g2;
  wire rh_n1_g3;
  wire rh_n2_g0;
  wire rh_n2_g1;
  wire rh_n2_g2;
  wire rh_n2_g3;
  wire rh_n3_g0;
  wire rh_n3_g1;
  wire rh_n3_g2;
  wire rh_n3_g3;
  wire rh_n4_g0;
  wire rh_n4_g1;
  wire rh_n4_g2;
  wire rh_n4_g3;
  wire rh_n5_g0;
  wire rh_n5_g1;
  wire rh_n5_g2;
  wire rh_n5_g3;
  wire rh_n6_g0;
  wire rh_n6_g1;
  wire rh_n6_g2;
  wire rh_n6_g3;
  wire rh_n7_g0;
  wire rh_n7_g1;
  wire rh_n7_g2;
  wire rh_n7_g3;
  wire s0_b_g0;
  wire s0_b_g1;
  wire s0_b_g2;
  wire s0_b_g3;
  wire s0_g0;
  wire s0_g1;
  wire s0_g2;
  wire s0_g3;
  wire s1_b_g0;
  wire s1_b_g1;
  wire s1_b_g2;
  wire s1_b_g3;
  wire s1_g0;
  wire s1_g1;
  wire s1_g2;
  wire s1_g3;
  wire sh0_b_g0;
  wire sh0_b_g1;
  wire sh0_b_g2;
  wire sh0_b_g3;
  wire sh0_g0;
  wire sh0_g1;
  wire sh0_g2;
  wire sh0_g3;
  wire sh1_b_g0;
  wire sh1_b_g1;
  wire sh1_b_g2;
  wire sh1_b_g3;
  wire sh1_g0;
  wire sh1_g1;
  wire sh1_g2;
  wire sh1_g3;
  wire sh2_b_g0;
  wire sh2_b_g1;
  wire sh2_b_g2;
  wire sh2_b_g3;
  wire sh2_g0;
  wire sh2_g1;
  wire sh2_g2;
  wire sh2_g3;
  wire wan0_g0;
  wire wan0_g1;
  wire wan0_g2;
  wire wan0_g3;
  wire wan1_g0;
  wire wan1_g1;
  wire wan1_g2;
  wire wan1_g3;
  wire wan2_g0;
  wire wan2_g1;
  wire wan2_g2;
  wire wan2_g3;
  wire wck0_g0;
  wire wck0_g1;
  wire wck0_g2;
  wire wck0_g3;
  wire wck1_g0;
  wire wck1_g1;
  wire wck1_g2;
  wire wck1_g3;
  wire wck2_g0;
  wire wck2_g1;
  wire wck2_g2;
  wire wck2_g3;
  wire wck3_g0;
  wire wck3_g1;
  wire wck3_g2;
  wire wck3_g3;
  wire wck4_g0;
  wire wck4_g1;
  wire wck4_g2;
  wire wck4_g3;
  wire wck5_g0;
  wire wck5_g1;
  wire wck5_g2;
  wire wck5_g3;
  wire wck6_g0;
  wire wck6_g1;
  wire wck6_g2;
  wire wck6_g3;
  wire wck7_g0;
  wire wck7_g1;
  wire wck7_g2;
  wire wck7_g3;
  wire wckb0_g0;
  wire wckb0_g1;
  wire wckb0_g2;
  wire wckb0_g3;
  wire wckb1_g0;
  wire wckb1_g1;
  wire wckb1_g2;
  wire wckb1_g3;
  wire wckb2_g0;
  wire wckb2_g1;
  wire wckb2_g2;
  wire wckb2_g3;
  wire wckb3_g0;
  wire wckb3_g1;
  wire wckb3_g2;
  wire wckb3_g3;
  wire wckb4_g0;
  wire wckb4_g1;
  wire wckb4_g2;
  wire wckb4_g3;
  wire wckb5_g0;
  wire wckb5_g1;
  wire wckb5_g2;
  wire wckb5_g3;
  wire wckb6_g0;
  wire wckb6_g1;
  wire wckb6_g2;
  wire wckb6_g3;
  wire wckb7_g0;
  wire wckb7_g1;
  wire wckb7_g2;
  wire wckb7_g3;
  wire [31:0] wdl;
  wire wen_g0;
  wire wen_g1;
  wire wen_g2;
  wire wen_g3;
  wire wh_n0_g0;
  wire wh_n0_g1;
  wire wh_n0_g2;
  wire wh_n0_g3;
  wire wh_n1_g0;
  wire wh_n1_g1;
  wire wh_n1_g2;
  wire wh_n1_g3;
  wire wh_n2_g0;
  wire wh_n2_g1;
  wire wh_n2_g2;
  wire wh_n2_g3;
  wire wh_n3_g0;
  wire wh_n3_g1;
  wire wh_n3_g2;
  wire wh_n3_g3;
  wire wh_n4_g0;
  wire wh_n4_g1;
  wire wh_n4_g2;
  wire wh_n4_g3;
  wire wh_n5_g0;
  wire wh_n5_g1;
  wire wh_n5_g2;
  wire wh_n5_g3;
  wire wh_n6_g0;
  wire wh_n6_g1;
  wire wh_n6_g2;
  wire wh_n6_g3;
  wire wh_n7_g0;
  wire wh_n7_g1;
  wire wh_n7_g2;
  wire wh_n7_g3;
  wire wsel0_g0;
  wire wsel0_g1;
  wire wsel0_g2;
  wire wsel0_g3;
  wire wsel1_g0;
  wire wsel1_g1;
  wire wsel1_g2;
  wire wsel1_g3;
  wire wsel2_g0;
  wire wsel2_g1;
  wire wsel2_g2;
  wire wsel2_g3;
  wire wsel3_g0;
  wire wsel3_g1;
  wire wsel3_g2;
  wire wsel3_g3;
  wire wsel4_g0;
  wire wsel4_g1;
  wire wsel4_g2;
  wire wsel4_g3;
  wire wsel5_g0;
  wire wsel5_g1;
  wire wsel5_g2;
  wire wsel5_g3;
  wire wsel6_g0;
  wire wsel6_g1;
  wire wsel6_g2;
  wire wsel6_g3;
  wire wsel7_g0;
  wire wsel7_g1;
  wire wsel7_g2;
  wire wsel7_g3;
  wire Y_0_io;
  tran (Y[0], Y_0_io);
  wire Y_10_io;
  tran (Y[10], Y_10_io);
  wire Y_11_io;
  tran (Y[11], Y_11_io);
  wire Y_12_io;
  tran (Y[12], Y_12_io);
  wire Y_13_io;
  tran (Y[13], Y_13_io);
  wire Y_14_io;
  tran (Y[14], Y_14_io);
  wire Y_15_io;
  tran (Y[15], Y_15_io);
  wire Y_16_io;
  tran (Y[16], Y_16_io);
  wire Y_17_io;
  tran (Y[17], Y_17_io);
  wire Y_18_io;
  tran (Y[18], Y_18_io);
  wire Y_19_io;
  tran (Y[19], Y_19_io);
  wire Y_1_io;
  tran (Y[1], Y_1_io);
  wire Y_20_io;
  tran (Y[20], Y_20_io);
  wire Y_21_io;
  tran (Y[21], Y_21_io);
  wire Y_22_io;
  tran (Y[22], Y_22_io);
  wire Y_23_io;
  tran (Y[23], Y_23_io);
  wire Y_24_io;
  tran (Y[24], Y_24_io);
  wire Y_25_io;
  tran (Y[25], Y_25_io);
  wire Y_26_io;
  tran (Y[26], Y_26_io);
  wire Y_27_io;
  tran (Y[27], Y_27_io);
  wire Y_28_io;
  tran (Y[28], Y_28_io);
  wire Y_29_io;
  tran (Y[29], Y_29_io);
  wire Y_2_io;
  tran (Y[2], Y_2_io);
  wire Y_30_io;
  tran (Y[30], Y_30_io);
  wire Y_31_io;
  tran (Y[31], Y_31_io);
  wire Y_3_io;
  tran (Y[3], Y_3_io);
  wire Y_4_io;
  tran (Y[4], Y_4_io);
  wire Y_5_io;
  tran (Y[5], Y_5_io);
  wire Y_6_io;
  tran (Y[6], Y_6_io);
  wire Y_7_io;
  tran (Y[7], Y_7_io);
  wire Y_8_io;
  tran (Y[8], Y_8_io);
  wire Y_9_io;
  tran (Y[9], Y_9_io);
  rotlay_sc__endcap_1 b0_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b0_sel (.A0(A0[0]), .A1(A1[0]), .A2(A2[0]), .A3(A3[0]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b0_rot (.A0(opn[0]), .A1(opn[31]), .A2(opn[30]), .A3(opn[29]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b0_sh2 (.A0(r2[0]), .A1(r2[28]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b0_drv (.A(r3[0]), .TE_B(oe_buf_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b0_hold (.A(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w0 (.D(wdl[0]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r0 (.A(q0_n[0]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w1 (.D(wdl[0]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r1 (.A(q1_n[0]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w2 (.D(wdl[0]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r2 (.A(q2_n[0]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w3 (.D(wdl[0]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r3 (.A(q3_n[0]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w4 (.D(wdl[0]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r4 (.A(q4_n[0]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w5 (.D(wdl[0]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r5 (.A(q5_n[0]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w6 (.D(wdl[0]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r6 (.A(q6_n[0]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w7 (.D(wdl[0]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r7 (.A(q7_n[0]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_mst (.D(WD[0]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b0_col (.A(mq_n[0]), .Y(wdl[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b0_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b1_sel (.A0(A0[1]), .A1(A1[1]), .A2(A2[1]), .A3(A3[1]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b1_rot (.A0(opn[1]), .A1(opn[0]), .A2(opn[31]), .A3(opn[30]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b1_sh2 (.A0(r2[1]), .A1(r2[29]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b1_drv (.A(r3[1]), .TE_B(oe_buf_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b1_hold (.A(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w0 (.D(wdl[1]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r0 (.A(q0_n[1]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w1 (.D(wdl[1]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r1 (.A(q1_n[1]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w2 (.D(wdl[1]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r2 (.A(q2_n[1]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w3 (.D(wdl[1]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r3 (.A(q3_n[1]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w4 (.D(wdl[1]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r4 (.A(q4_n[1]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w5 (.D(wdl[1]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r5 (.A(q5_n[1]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w6 (.D(wdl[1]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r6 (.A(q6_n[1]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w7 (.D(wdl[1]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r7 (.A(q7_n[1]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_mst (.D(WD[1]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b1_col (.A(mq_n[1]), .Y(wdl[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b2_sel (.A0(A0[2]), .A1(A1[2]), .A2(A2[2]), .A3(A3[2]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b2_rot (.A0(opn[2]), .A1(opn[1]), .A2(opn[0]), .A3(opn[31]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b2_sh2 (.A0(r2[2]), .A1(r2[30]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b2_drv (.A(r3[2]), .TE_B(oe_buf_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b2_hold (.A(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w0 (.D(wdl[2]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r0 (.A(q0_n[2]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w1 (.D(wdl[2]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r1 (.A(q1_n[2]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w2 (.D(wdl[2]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r2 (.A(q2_n[2]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w3 (.D(wdl[2]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r3 (.A(q3_n[2]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w4 (.D(wdl[2]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r4 (.A(q4_n[2]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w5 (.D(wdl[2]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r5 (.A(q5_n[2]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w6 (.D(wdl[2]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r6 (.A(q6_n[2]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w7 (.D(wdl[2]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r7 (.A(q7_n[2]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_mst (.D(WD[2]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b2_col (.A(mq_n[2]), .Y(wdl[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b3_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b3_sel (.A0(A0[3]), .A1(A1[3]), .A2(A2[3]), .A3(A3[3]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b3_rot (.A0(opn[3]), .A1(opn[2]), .A2(opn[1]), .A3(opn[0]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b3_sh2 (.A0(r2[3]), .A1(r2[31]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b3_drv (.A(r3[3]), .TE_B(oe_buf_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b3_hold (.A(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w0 (.D(wdl[3]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r0 (.A(q0_n[3]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w1 (.D(wdl[3]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r1 (.A(q1_n[3]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w2 (.D(wdl[3]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r2 (.A(q2_n[3]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w3 (.D(wdl[3]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r3 (.A(q3_n[3]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w4 (.D(wdl[3]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r4 (.A(q4_n[3]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w5 (.D(wdl[3]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r5 (.A(q5_n[3]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w6 (.D(wdl[3]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r6 (.A(q6_n[3]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w7 (.D(wdl[3]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r7 (.A(q7_n[3]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_mst (.D(WD[3]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b3_col (.A(mq_n[3]), .Y(wdl[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b3_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b4_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b4_sel (.A0(A0[4]), .A1(A1[4]), .A2(A2[4]), .A3(A3[4]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b4_rot (.A0(opn[4]), .A1(opn[3]), .A2(opn[2]), .A3(opn[1]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b4_sh2 (.A0(r2[4]), .A1(r2[0]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b4_drv (.A(r3[4]), .TE_B(oe_buf_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b4_hold (.A(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w0 (.D(wdl[4]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r0 (.A(q0_n[4]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w1 (.D(wdl[4]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r1 (.A(q1_n[4]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w2 (.D(wdl[4]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r2 (.A(q2_n[4]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w3 (.D(wdl[4]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r3 (.A(q3_n[4]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w4 (.D(wdl[4]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r4 (.A(q4_n[4]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w5 (.D(wdl[4]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r5 (.A(q5_n[4]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w6 (.D(wdl[4]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r6 (.A(q6_n[4]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w7 (.D(wdl[4]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r7 (.A(q7_n[4]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_mst (.D(WD[4]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b4_col (.A(mq_n[4]), .Y(wdl[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b4_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b5_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b5_sel (.A0(A0[5]), .A1(A1[5]), .A2(A2[5]), .A3(A3[5]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b5_rot (.A0(opn[5]), .A1(opn[4]), .A2(opn[3]), .A3(opn[2]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b5_sh2 (.A0(r2[5]), .A1(r2[1]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b5_drv (.A(r3[5]), .TE_B(oe_buf_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b5_hold (.A(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w0 (.D(wdl[5]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r0 (.A(q0_n[5]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w1 (.D(wdl[5]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r1 (.A(q1_n[5]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w2 (.D(wdl[5]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r2 (.A(q2_n[5]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w3 (.D(wdl[5]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r3 (.A(q3_n[5]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w4 (.D(wdl[5]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r4 (.A(q4_n[5]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w5 (.D(wdl[5]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r5 (.A(q5_n[5]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w6 (.D(wdl[5]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r6 (.A(q6_n[5]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w7 (.D(wdl[5]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r7 (.A(q7_n[5]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_mst (.D(WD[5]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b5_col (.A(mq_n[5]), .Y(wdl[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b5_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b6_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b6_sel (.A0(A0[6]), .A1(A1[6]), .A2(A2[6]), .A3(A3[6]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b6_rot (.A0(opn[6]), .A1(opn[5]), .A2(opn[4]), .A3(opn[3]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b6_sh2 (.A0(r2[6]), .A1(r2[2]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b6_drv (.A(r3[6]), .TE_B(oe_buf_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b6_hold (.A(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w0 (.D(wdl[6]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r0 (.A(q0_n[6]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w1 (.D(wdl[6]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r1 (.A(q1_n[6]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w2 (.D(wdl[6]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r2 (.A(q2_n[6]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w3 (.D(wdl[6]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r3 (.A(q3_n[6]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w4 (.D(wdl[6]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r4 (.A(q4_n[6]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w5 (.D(wdl[6]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r5 (.A(q5_n[6]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w6 (.D(wdl[6]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r6 (.A(q6_n[6]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w7 (.D(wdl[6]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r7 (.A(q7_n[6]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_mst (.D(WD[6]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b6_col (.A(mq_n[6]), .Y(wdl[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b6_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b7_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b7_sel (.A0(A0[7]), .A1(A1[7]), .A2(A2[7]), .A3(A3[7]), .S0(s0_g0), .S0_B(s0_b_g0), .S1(s1_g0), .S1_B(s1_b_g0), .Y(opn[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b7_rot (.A0(opn[7]), .A1(opn[6]), .A2(opn[5]), .A3(opn[4]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b7_sh2 (.A0(r2[7]), .A1(r2[3]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b7_drv (.A(r3[7]), .TE_B(oe_buf_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b7_hold (.A(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w0 (.D(wdl[7]), .G(wck0_g0), .G_B(wckb0_g0), .Q_N(q0_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r0 (.A(q0_n[7]), .E(re0_g0), .E_B(reb0_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w1 (.D(wdl[7]), .G(wck1_g0), .G_B(wckb1_g0), .Q_N(q1_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r1 (.A(q1_n[7]), .E(re1_g0), .E_B(reb1_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w2 (.D(wdl[7]), .G(wck2_g0), .G_B(wckb2_g0), .Q_N(q2_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r2 (.A(q2_n[7]), .E(re2_g0), .E_B(reb2_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w3 (.D(wdl[7]), .G(wck3_g0), .G_B(wckb3_g0), .Q_N(q3_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r3 (.A(q3_n[7]), .E(re3_g0), .E_B(reb3_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w4 (.D(wdl[7]), .G(wck4_g0), .G_B(wckb4_g0), .Q_N(q4_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r4 (.A(q4_n[7]), .E(re4_g0), .E_B(reb4_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w5 (.D(wdl[7]), .G(wck5_g0), .G_B(wckb5_g0), .Q_N(q5_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r5 (.A(q5_n[7]), .E(re5_g0), .E_B(reb5_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w6 (.D(wdl[7]), .G(wck6_g0), .G_B(wckb6_g0), .Q_N(q6_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r6 (.A(q6_n[7]), .E(re6_g0), .E_B(reb6_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w7 (.D(wdl[7]), .G(wck7_g0), .G_B(wckb7_g0), .Q_N(q7_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r7 (.A(q7_n[7]), .E(re7_g0), .E_B(reb7_g0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_mst (.D(WD[7]), .G(ckmb_g0), .G_B(ckm_g0), .Q_N(mq_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b7_col (.A(mq_n[7]), .Y(wdl[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b7_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b8_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b8_sel (.A0(A0[8]), .A1(A1[8]), .A2(A2[8]), .A3(A3[8]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b8_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b8_rot (.A0(opn[8]), .A1(opn[7]), .A2(opn[6]), .A3(opn[5]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b8_sh2 (.A0(r2[8]), .A1(r2[4]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b8_drv (.A(r3[8]), .TE_B(oe_buf_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b8_hold (.A(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b8_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b8_w0 (.D(wdl[8]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r0 (.A(q0_n[8]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b8_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b8_w1 (.D(wdl[8]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r1 (.A(q1_n[8]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b8_w2 (.D(wdl[8]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r2 (.A(q2_n[8]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b8_w3 (.D(wdl[8]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r3 (.A(q3_n[8]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b8_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b8_w4 (.D(wdl[8]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r4 (.A(q4_n[8]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b8_w5 (.D(wdl[8]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r5 (.A(q5_n[8]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b8_w6 (.D(wdl[8]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r6 (.A(q6_n[8]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b8_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b8_w7 (.D(wdl[8]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b8_r7 (.A(q7_n[8]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_8_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b8_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b8_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b8_mst (.D(WD[8]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b8_col (.A(mq_n[8]), .Y(wdl[8])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b8_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b9_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b9_sel (.A0(A0[9]), .A1(A1[9]), .A2(A2[9]), .A3(A3[9]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b9_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b9_rot (.A0(opn[9]), .A1(opn[8]), .A2(opn[7]), .A3(opn[6]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b9_sh2 (.A0(r2[9]), .A1(r2[5]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b9_drv (.A(r3[9]), .TE_B(oe_buf_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b9_hold (.A(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b9_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b9_w0 (.D(wdl[9]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r0 (.A(q0_n[9]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b9_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b9_w1 (.D(wdl[9]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r1 (.A(q1_n[9]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b9_w2 (.D(wdl[9]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r2 (.A(q2_n[9]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b9_w3 (.D(wdl[9]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r3 (.A(q3_n[9]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b9_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b9_w4 (.D(wdl[9]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r4 (.A(q4_n[9]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b9_w5 (.D(wdl[9]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r5 (.A(q5_n[9]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b9_w6 (.D(wdl[9]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r6 (.A(q6_n[9]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b9_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b9_w7 (.D(wdl[9]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b9_r7 (.A(q7_n[9]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_9_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b9_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b9_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b9_mst (.D(WD[9]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b9_col (.A(mq_n[9]), .Y(wdl[9])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b9_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b10_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b10_sel (.A0(A0[10]), .A1(A1[10]), .A2(A2[10]), .A3(A3[10]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b10_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b10_rot (.A0(opn[10]), .A1(opn[9]), .A2(opn[8]), .A3(opn[7]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b10_sh2 (.A0(r2[10]), .A1(r2[6]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b10_drv (.A(r3[10]), .TE_B(oe_buf_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b10_hold (.A(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b10_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b10_w0 (.D(wdl[10]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r0 (.A(q0_n[10]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b10_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b10_w1 (.D(wdl[10]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r1 (.A(q1_n[10]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b10_w2 (.D(wdl[10]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r2 (.A(q2_n[10]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b10_w3 (.D(wdl[10]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r3 (.A(q3_n[10]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b10_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b10_w4 (.D(wdl[10]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r4 (.A(q4_n[10]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b10_w5 (.D(wdl[10]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r5 (.A(q5_n[10]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b10_w6 (.D(wdl[10]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r6 (.A(q6_n[10]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b10_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b10_w7 (.D(wdl[10]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b10_r7 (.A(q7_n[10]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_10_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b10_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b10_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b10_mst (.D(WD[10]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b10_col (.A(mq_n[10]), .Y(wdl[10])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b10_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b11_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b11_sel (.A0(A0[11]), .A1(A1[11]), .A2(A2[11]), .A3(A3[11]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b11_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b11_rot (.A0(opn[11]), .A1(opn[10]), .A2(opn[9]), .A3(opn[8]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b11_sh2 (.A0(r2[11]), .A1(r2[7]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b11_drv (.A(r3[11]), .TE_B(oe_buf_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b11_hold (.A(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b11_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b11_w0 (.D(wdl[11]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r0 (.A(q0_n[11]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b11_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b11_w1 (.D(wdl[11]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r1 (.A(q1_n[11]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b11_w2 (.D(wdl[11]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r2 (.A(q2_n[11]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b11_w3 (.D(wdl[11]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r3 (.A(q3_n[11]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b11_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b11_w4 (.D(wdl[11]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r4 (.A(q4_n[11]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b11_w5 (.D(wdl[11]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r5 (.A(q5_n[11]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b11_w6 (.D(wdl[11]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r6 (.A(q6_n[11]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b11_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b11_w7 (.D(wdl[11]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b11_r7 (.A(q7_n[11]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_11_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b11_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b11_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b11_mst (.D(WD[11]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b11_col (.A(mq_n[11]), .Y(wdl[11])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b11_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b12_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b12_sel (.A0(A0[12]), .A1(A1[12]), .A2(A2[12]), .A3(A3[12]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b12_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b12_rot (.A0(opn[12]), .A1(opn[11]), .A2(opn[10]), .A3(opn[9]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b12_sh2 (.A0(r2[12]), .A1(r2[8]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b12_drv (.A(r3[12]), .TE_B(oe_buf_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b12_hold (.A(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b12_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b12_w0 (.D(wdl[12]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r0 (.A(q0_n[12]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b12_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b12_w1 (.D(wdl[12]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r1 (.A(q1_n[12]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b12_w2 (.D(wdl[12]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r2 (.A(q2_n[12]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b12_w3 (.D(wdl[12]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r3 (.A(q3_n[12]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b12_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b12_w4 (.D(wdl[12]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r4 (.A(q4_n[12]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b12_w5 (.D(wdl[12]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r5 (.A(q5_n[12]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b12_w6 (.D(wdl[12]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r6 (.A(q6_n[12]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b12_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b12_w7 (.D(wdl[12]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b12_r7 (.A(q7_n[12]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_12_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b12_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b12_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b12_mst (.D(WD[12]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b12_col (.A(mq_n[12]), .Y(wdl[12])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b12_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b13_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b13_sel (.A0(A0[13]), .A1(A1[13]), .A2(A2[13]), .A3(A3[13]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b13_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b13_rot (.A0(opn[13]), .A1(opn[12]), .A2(opn[11]), .A3(opn[10]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b13_sh2 (.A0(r2[13]), .A1(r2[9]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b13_drv (.A(r3[13]), .TE_B(oe_buf_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b13_hold (.A(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b13_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b13_w0 (.D(wdl[13]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r0 (.A(q0_n[13]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b13_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b13_w1 (.D(wdl[13]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r1 (.A(q1_n[13]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b13_w2 (.D(wdl[13]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r2 (.A(q2_n[13]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b13_w3 (.D(wdl[13]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r3 (.A(q3_n[13]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b13_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b13_w4 (.D(wdl[13]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r4 (.A(q4_n[13]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b13_w5 (.D(wdl[13]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r5 (.A(q5_n[13]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b13_w6 (.D(wdl[13]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r6 (.A(q6_n[13]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b13_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b13_w7 (.D(wdl[13]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b13_r7 (.A(q7_n[13]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_13_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b13_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b13_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b13_mst (.D(WD[13]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b13_col (.A(mq_n[13]), .Y(wdl[13])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b13_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b14_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b14_sel (.A0(A0[14]), .A1(A1[14]), .A2(A2[14]), .A3(A3[14]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b14_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b14_rot (.A0(opn[14]), .A1(opn[13]), .A2(opn[12]), .A3(opn[11]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b14_sh2 (.A0(r2[14]), .A1(r2[10]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b14_drv (.A(r3[14]), .TE_B(oe_buf_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b14_hold (.A(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b14_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b14_w0 (.D(wdl[14]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r0 (.A(q0_n[14]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b14_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b14_w1 (.D(wdl[14]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r1 (.A(q1_n[14]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b14_w2 (.D(wdl[14]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r2 (.A(q2_n[14]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b14_w3 (.D(wdl[14]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r3 (.A(q3_n[14]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b14_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b14_w4 (.D(wdl[14]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r4 (.A(q4_n[14]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b14_w5 (.D(wdl[14]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r5 (.A(q5_n[14]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b14_w6 (.D(wdl[14]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r6 (.A(q6_n[14]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b14_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b14_w7 (.D(wdl[14]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b14_r7 (.A(q7_n[14]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_14_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b14_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b14_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b14_mst (.D(WD[14]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b14_col (.A(mq_n[14]), .Y(wdl[14])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b14_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b15_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b15_sel (.A0(A0[15]), .A1(A1[15]), .A2(A2[15]), .A3(A3[15]), .S0(s0_g1), .S0_B(s0_b_g1), .S1(s1_g1), .S1_B(s1_b_g1), .Y(opn[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b15_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b15_rot (.A0(opn[15]), .A1(opn[14]), .A2(opn[13]), .A3(opn[12]), .S0(sh0_g1), .S0_B(sh0_b_g1), .S1(sh1_g1), .S1_B(sh1_b_g1), .Y(r2[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b15_sh2 (.A0(r2[15]), .A1(r2[11]), .S(sh2_g1), .S_B(sh2_b_g1), .Y(r3[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b15_drv (.A(r3[15]), .TE_B(oe_buf_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b15_hold (.A(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b15_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b15_w0 (.D(wdl[15]), .G(wck0_g1), .G_B(wckb0_g1), .Q_N(q0_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r0 (.A(q0_n[15]), .E(re0_g1), .E_B(reb0_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b15_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b15_w1 (.D(wdl[15]), .G(wck1_g1), .G_B(wckb1_g1), .Q_N(q1_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r1 (.A(q1_n[15]), .E(re1_g1), .E_B(reb1_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b15_w2 (.D(wdl[15]), .G(wck2_g1), .G_B(wckb2_g1), .Q_N(q2_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r2 (.A(q2_n[15]), .E(re2_g1), .E_B(reb2_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b15_w3 (.D(wdl[15]), .G(wck3_g1), .G_B(wckb3_g1), .Q_N(q3_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r3 (.A(q3_n[15]), .E(re3_g1), .E_B(reb3_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b15_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b15_w4 (.D(wdl[15]), .G(wck4_g1), .G_B(wckb4_g1), .Q_N(q4_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r4 (.A(q4_n[15]), .E(re4_g1), .E_B(reb4_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b15_w5 (.D(wdl[15]), .G(wck5_g1), .G_B(wckb5_g1), .Q_N(q5_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r5 (.A(q5_n[15]), .E(re5_g1), .E_B(reb5_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b15_w6 (.D(wdl[15]), .G(wck6_g1), .G_B(wckb6_g1), .Q_N(q6_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r6 (.A(q6_n[15]), .E(re6_g1), .E_B(reb6_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b15_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b15_w7 (.D(wdl[15]), .G(wck7_g1), .G_B(wckb7_g1), .Q_N(q7_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b15_r7 (.A(q7_n[15]), .E(re7_g1), .E_B(reb7_g1), .Z(Y_15_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b15_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b15_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b15_mst (.D(WD[15]), .G(ckmb_g1), .G_B(ckm_g1), .Q_N(mq_n[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b15_col (.A(mq_n[15]), .Y(wdl[15])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b15_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b16_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b16_sel (.A0(A0[16]), .A1(A1[16]), .A2(A2[16]), .A3(A3[16]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b16_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b16_rot (.A0(opn[16]), .A1(opn[15]), .A2(opn[14]), .A3(opn[13]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b16_sh2 (.A0(r2[16]), .A1(r2[12]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b16_drv (.A(r3[16]), .TE_B(oe_buf_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b16_hold (.A(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b16_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b16_w0 (.D(wdl[16]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r0 (.A(q0_n[16]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b16_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b16_w1 (.D(wdl[16]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r1 (.A(q1_n[16]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b16_w2 (.D(wdl[16]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r2 (.A(q2_n[16]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b16_w3 (.D(wdl[16]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r3 (.A(q3_n[16]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b16_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b16_w4 (.D(wdl[16]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r4 (.A(q4_n[16]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b16_w5 (.D(wdl[16]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r5 (.A(q5_n[16]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b16_w6 (.D(wdl[16]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r6 (.A(q6_n[16]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b16_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b16_w7 (.D(wdl[16]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b16_r7 (.A(q7_n[16]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_16_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b16_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b16_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b16_mst (.D(WD[16]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b16_col (.A(mq_n[16]), .Y(wdl[16])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b16_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b17_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b17_sel (.A0(A0[17]), .A1(A1[17]), .A2(A2[17]), .A3(A3[17]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b17_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b17_rot (.A0(opn[17]), .A1(opn[16]), .A2(opn[15]), .A3(opn[14]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b17_sh2 (.A0(r2[17]), .A1(r2[13]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b17_drv (.A(r3[17]), .TE_B(oe_buf_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b17_hold (.A(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b17_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b17_w0 (.D(wdl[17]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r0 (.A(q0_n[17]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b17_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b17_w1 (.D(wdl[17]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r1 (.A(q1_n[17]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b17_w2 (.D(wdl[17]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r2 (.A(q2_n[17]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b17_w3 (.D(wdl[17]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r3 (.A(q3_n[17]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b17_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b17_w4 (.D(wdl[17]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r4 (.A(q4_n[17]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b17_w5 (.D(wdl[17]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r5 (.A(q5_n[17]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b17_w6 (.D(wdl[17]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r6 (.A(q6_n[17]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b17_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b17_w7 (.D(wdl[17]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b17_r7 (.A(q7_n[17]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_17_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b17_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b17_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b17_mst (.D(WD[17]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b17_col (.A(mq_n[17]), .Y(wdl[17])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b17_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b18_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b18_sel (.A0(A0[18]), .A1(A1[18]), .A2(A2[18]), .A3(A3[18]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b18_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b18_rot (.A0(opn[18]), .A1(opn[17]), .A2(opn[16]), .A3(opn[15]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b18_sh2 (.A0(r2[18]), .A1(r2[14]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b18_drv (.A(r3[18]), .TE_B(oe_buf_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b18_hold (.A(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b18_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b18_w0 (.D(wdl[18]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r0 (.A(q0_n[18]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b18_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b18_w1 (.D(wdl[18]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r1 (.A(q1_n[18]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b18_w2 (.D(wdl[18]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r2 (.A(q2_n[18]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b18_w3 (.D(wdl[18]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r3 (.A(q3_n[18]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b18_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b18_w4 (.D(wdl[18]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r4 (.A(q4_n[18]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b18_w5 (.D(wdl[18]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r5 (.A(q5_n[18]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b18_w6 (.D(wdl[18]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r6 (.A(q6_n[18]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b18_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b18_w7 (.D(wdl[18]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b18_r7 (.A(q7_n[18]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_18_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b18_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b18_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b18_mst (.D(WD[18]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b18_col (.A(mq_n[18]), .Y(wdl[18])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b18_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b19_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b19_sel (.A0(A0[19]), .A1(A1[19]), .A2(A2[19]), .A3(A3[19]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b19_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b19_rot (.A0(opn[19]), .A1(opn[18]), .A2(opn[17]), .A3(opn[16]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b19_sh2 (.A0(r2[19]), .A1(r2[15]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b19_drv (.A(r3[19]), .TE_B(oe_buf_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b19_hold (.A(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b19_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b19_w0 (.D(wdl[19]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r0 (.A(q0_n[19]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b19_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b19_w1 (.D(wdl[19]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r1 (.A(q1_n[19]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b19_w2 (.D(wdl[19]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r2 (.A(q2_n[19]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b19_w3 (.D(wdl[19]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r3 (.A(q3_n[19]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b19_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b19_w4 (.D(wdl[19]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r4 (.A(q4_n[19]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b19_w5 (.D(wdl[19]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r5 (.A(q5_n[19]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b19_w6 (.D(wdl[19]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r6 (.A(q6_n[19]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b19_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b19_w7 (.D(wdl[19]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b19_r7 (.A(q7_n[19]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_19_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b19_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b19_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b19_mst (.D(WD[19]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b19_col (.A(mq_n[19]), .Y(wdl[19])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b19_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b20_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b20_sel (.A0(A0[20]), .A1(A1[20]), .A2(A2[20]), .A3(A3[20]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b20_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b20_rot (.A0(opn[20]), .A1(opn[19]), .A2(opn[18]), .A3(opn[17]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b20_sh2 (.A0(r2[20]), .A1(r2[16]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b20_drv (.A(r3[20]), .TE_B(oe_buf_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b20_hold (.A(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b20_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b20_w0 (.D(wdl[20]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r0 (.A(q0_n[20]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b20_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b20_w1 (.D(wdl[20]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r1 (.A(q1_n[20]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b20_w2 (.D(wdl[20]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r2 (.A(q2_n[20]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b20_w3 (.D(wdl[20]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r3 (.A(q3_n[20]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b20_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b20_w4 (.D(wdl[20]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r4 (.A(q4_n[20]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b20_w5 (.D(wdl[20]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r5 (.A(q5_n[20]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b20_w6 (.D(wdl[20]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r6 (.A(q6_n[20]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b20_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b20_w7 (.D(wdl[20]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b20_r7 (.A(q7_n[20]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_20_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b20_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b20_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b20_mst (.D(WD[20]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b20_col (.A(mq_n[20]), .Y(wdl[20])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b20_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b21_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b21_sel (.A0(A0[21]), .A1(A1[21]), .A2(A2[21]), .A3(A3[21]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b21_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b21_rot (.A0(opn[21]), .A1(opn[20]), .A2(opn[19]), .A3(opn[18]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b21_sh2 (.A0(r2[21]), .A1(r2[17]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b21_drv (.A(r3[21]), .TE_B(oe_buf_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b21_hold (.A(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b21_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b21_w0 (.D(wdl[21]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r0 (.A(q0_n[21]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b21_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b21_w1 (.D(wdl[21]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r1 (.A(q1_n[21]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b21_w2 (.D(wdl[21]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r2 (.A(q2_n[21]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b21_w3 (.D(wdl[21]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r3 (.A(q3_n[21]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b21_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b21_w4 (.D(wdl[21]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r4 (.A(q4_n[21]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b21_w5 (.D(wdl[21]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r5 (.A(q5_n[21]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b21_w6 (.D(wdl[21]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r6 (.A(q6_n[21]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b21_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b21_w7 (.D(wdl[21]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b21_r7 (.A(q7_n[21]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_21_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b21_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b21_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b21_mst (.D(WD[21]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b21_col (.A(mq_n[21]), .Y(wdl[21])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b21_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b22_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b22_sel (.A0(A0[22]), .A1(A1[22]), .A2(A2[22]), .A3(A3[22]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b22_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b22_rot (.A0(opn[22]), .A1(opn[21]), .A2(opn[20]), .A3(opn[19]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b22_sh2 (.A0(r2[22]), .A1(r2[18]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b22_drv (.A(r3[22]), .TE_B(oe_buf_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b22_hold (.A(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b22_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b22_w0 (.D(wdl[22]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r0 (.A(q0_n[22]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b22_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b22_w1 (.D(wdl[22]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r1 (.A(q1_n[22]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b22_w2 (.D(wdl[22]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r2 (.A(q2_n[22]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b22_w3 (.D(wdl[22]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r3 (.A(q3_n[22]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b22_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b22_w4 (.D(wdl[22]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r4 (.A(q4_n[22]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b22_w5 (.D(wdl[22]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r5 (.A(q5_n[22]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b22_w6 (.D(wdl[22]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r6 (.A(q6_n[22]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b22_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b22_w7 (.D(wdl[22]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b22_r7 (.A(q7_n[22]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_22_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b22_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b22_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b22_mst (.D(WD[22]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b22_col (.A(mq_n[22]), .Y(wdl[22])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b22_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b23_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b23_sel (.A0(A0[23]), .A1(A1[23]), .A2(A2[23]), .A3(A3[23]), .S0(s0_g2), .S0_B(s0_b_g2), .S1(s1_g2), .S1_B(s1_b_g2), .Y(opn[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b23_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b23_rot (.A0(opn[23]), .A1(opn[22]), .A2(opn[21]), .A3(opn[20]), .S0(sh0_g2), .S0_B(sh0_b_g2), .S1(sh1_g2), .S1_B(sh1_b_g2), .Y(r2[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b23_sh2 (.A0(r2[23]), .A1(r2[19]), .S(sh2_g2), .S_B(sh2_b_g2), .Y(r3[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b23_drv (.A(r3[23]), .TE_B(oe_buf_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b23_hold (.A(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b23_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b23_w0 (.D(wdl[23]), .G(wck0_g2), .G_B(wckb0_g2), .Q_N(q0_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r0 (.A(q0_n[23]), .E(re0_g2), .E_B(reb0_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b23_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b23_w1 (.D(wdl[23]), .G(wck1_g2), .G_B(wckb1_g2), .Q_N(q1_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r1 (.A(q1_n[23]), .E(re1_g2), .E_B(reb1_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b23_w2 (.D(wdl[23]), .G(wck2_g2), .G_B(wckb2_g2), .Q_N(q2_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r2 (.A(q2_n[23]), .E(re2_g2), .E_B(reb2_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b23_w3 (.D(wdl[23]), .G(wck3_g2), .G_B(wckb3_g2), .Q_N(q3_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r3 (.A(q3_n[23]), .E(re3_g2), .E_B(reb3_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b23_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b23_w4 (.D(wdl[23]), .G(wck4_g2), .G_B(wckb4_g2), .Q_N(q4_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r4 (.A(q4_n[23]), .E(re4_g2), .E_B(reb4_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b23_w5 (.D(wdl[23]), .G(wck5_g2), .G_B(wckb5_g2), .Q_N(q5_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r5 (.A(q5_n[23]), .E(re5_g2), .E_B(reb5_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b23_w6 (.D(wdl[23]), .G(wck6_g2), .G_B(wckb6_g2), .Q_N(q6_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r6 (.A(q6_n[23]), .E(re6_g2), .E_B(reb6_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b23_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b23_w7 (.D(wdl[23]), .G(wck7_g2), .G_B(wckb7_g2), .Q_N(q7_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b23_r7 (.A(q7_n[23]), .E(re7_g2), .E_B(reb7_g2), .Z(Y_23_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b23_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b23_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b23_mst (.D(WD[23]), .G(ckmb_g2), .G_B(ckm_g2), .Q_N(mq_n[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b23_col (.A(mq_n[23]), .Y(wdl[23])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b23_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b24_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b24_sel (.A0(A0[24]), .A1(A1[24]), .A2(A2[24]), .A3(A3[24]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b24_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b24_rot (.A0(opn[24]), .A1(opn[23]), .A2(opn[22]), .A3(opn[21]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b24_sh2 (.A0(r2[24]), .A1(r2[20]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b24_drv (.A(r3[24]), .TE_B(oe_buf_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b24_hold (.A(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b24_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b24_w0 (.D(wdl[24]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r0 (.A(q0_n[24]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b24_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b24_w1 (.D(wdl[24]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r1 (.A(q1_n[24]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b24_w2 (.D(wdl[24]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r2 (.A(q2_n[24]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b24_w3 (.D(wdl[24]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r3 (.A(q3_n[24]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b24_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b24_w4 (.D(wdl[24]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r4 (.A(q4_n[24]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b24_w5 (.D(wdl[24]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r5 (.A(q5_n[24]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b24_w6 (.D(wdl[24]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r6 (.A(q6_n[24]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b24_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b24_w7 (.D(wdl[24]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b24_r7 (.A(q7_n[24]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_24_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b24_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b24_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b24_mst (.D(WD[24]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b24_col (.A(mq_n[24]), .Y(wdl[24])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b24_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b25_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b25_sel (.A0(A0[25]), .A1(A1[25]), .A2(A2[25]), .A3(A3[25]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b25_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b25_rot (.A0(opn[25]), .A1(opn[24]), .A2(opn[23]), .A3(opn[22]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b25_sh2 (.A0(r2[25]), .A1(r2[21]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b25_drv (.A(r3[25]), .TE_B(oe_buf_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b25_hold (.A(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b25_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b25_w0 (.D(wdl[25]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r0 (.A(q0_n[25]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b25_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b25_w1 (.D(wdl[25]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r1 (.A(q1_n[25]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b25_w2 (.D(wdl[25]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r2 (.A(q2_n[25]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b25_w3 (.D(wdl[25]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r3 (.A(q3_n[25]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b25_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b25_w4 (.D(wdl[25]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r4 (.A(q4_n[25]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b25_w5 (.D(wdl[25]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r5 (.A(q5_n[25]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b25_w6 (.D(wdl[25]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r6 (.A(q6_n[25]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b25_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b25_w7 (.D(wdl[25]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b25_r7 (.A(q7_n[25]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_25_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b25_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b25_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b25_mst (.D(WD[25]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b25_col (.A(mq_n[25]), .Y(wdl[25])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b25_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b26_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b26_sel (.A0(A0[26]), .A1(A1[26]), .A2(A2[26]), .A3(A3[26]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b26_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b26_rot (.A0(opn[26]), .A1(opn[25]), .A2(opn[24]), .A3(opn[23]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b26_sh2 (.A0(r2[26]), .A1(r2[22]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b26_drv (.A(r3[26]), .TE_B(oe_buf_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b26_hold (.A(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b26_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b26_w0 (.D(wdl[26]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r0 (.A(q0_n[26]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b26_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b26_w1 (.D(wdl[26]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r1 (.A(q1_n[26]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b26_w2 (.D(wdl[26]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r2 (.A(q2_n[26]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b26_w3 (.D(wdl[26]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r3 (.A(q3_n[26]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b26_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b26_w4 (.D(wdl[26]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r4 (.A(q4_n[26]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b26_w5 (.D(wdl[26]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r5 (.A(q5_n[26]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b26_w6 (.D(wdl[26]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r6 (.A(q6_n[26]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b26_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b26_w7 (.D(wdl[26]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b26_r7 (.A(q7_n[26]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_26_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b26_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b26_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b26_mst (.D(WD[26]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b26_col (.A(mq_n[26]), .Y(wdl[26])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b26_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b27_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b27_sel (.A0(A0[27]), .A1(A1[27]), .A2(A2[27]), .A3(A3[27]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b27_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b27_rot (.A0(opn[27]), .A1(opn[26]), .A2(opn[25]), .A3(opn[24]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b27_sh2 (.A0(r2[27]), .A1(r2[23]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b27_drv (.A(r3[27]), .TE_B(oe_buf_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b27_hold (.A(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b27_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b27_w0 (.D(wdl[27]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r0 (.A(q0_n[27]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b27_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b27_w1 (.D(wdl[27]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r1 (.A(q1_n[27]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b27_w2 (.D(wdl[27]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r2 (.A(q2_n[27]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b27_w3 (.D(wdl[27]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r3 (.A(q3_n[27]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b27_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b27_w4 (.D(wdl[27]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r4 (.A(q4_n[27]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b27_w5 (.D(wdl[27]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r5 (.A(q5_n[27]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b27_w6 (.D(wdl[27]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r6 (.A(q6_n[27]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b27_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b27_w7 (.D(wdl[27]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b27_r7 (.A(q7_n[27]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_27_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b27_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b27_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b27_mst (.D(WD[27]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b27_col (.A(mq_n[27]), .Y(wdl[27])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b27_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b28_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b28_sel (.A0(A0[28]), .A1(A1[28]), .A2(A2[28]), .A3(A3[28]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b28_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b28_rot (.A0(opn[28]), .A1(opn[27]), .A2(opn[26]), .A3(opn[25]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b28_sh2 (.A0(r2[28]), .A1(r2[24]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b28_drv (.A(r3[28]), .TE_B(oe_buf_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b28_hold (.A(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b28_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b28_w0 (.D(wdl[28]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r0 (.A(q0_n[28]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b28_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b28_w1 (.D(wdl[28]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r1 (.A(q1_n[28]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b28_w2 (.D(wdl[28]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r2 (.A(q2_n[28]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b28_w3 (.D(wdl[28]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r3 (.A(q3_n[28]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b28_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b28_w4 (.D(wdl[28]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r4 (.A(q4_n[28]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b28_w5 (.D(wdl[28]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r5 (.A(q5_n[28]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b28_w6 (.D(wdl[28]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r6 (.A(q6_n[28]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b28_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b28_w7 (.D(wdl[28]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b28_r7 (.A(q7_n[28]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_28_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b28_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b28_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b28_mst (.D(WD[28]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b28_col (.A(mq_n[28]), .Y(wdl[28])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b28_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b29_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b29_sel (.A0(A0[29]), .A1(A1[29]), .A2(A2[29]), .A3(A3[29]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b29_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b29_rot (.A0(opn[29]), .A1(opn[28]), .A2(opn[27]), .A3(opn[26]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b29_sh2 (.A0(r2[29]), .A1(r2[25]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b29_drv (.A(r3[29]), .TE_B(oe_buf_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b29_hold (.A(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b29_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b29_w0 (.D(wdl[29]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r0 (.A(q0_n[29]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b29_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b29_w1 (.D(wdl[29]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r1 (.A(q1_n[29]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b29_w2 (.D(wdl[29]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r2 (.A(q2_n[29]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b29_w3 (.D(wdl[29]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r3 (.A(q3_n[29]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b29_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b29_w4 (.D(wdl[29]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r4 (.A(q4_n[29]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b29_w5 (.D(wdl[29]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r5 (.A(q5_n[29]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b29_w6 (.D(wdl[29]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r6 (.A(q6_n[29]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b29_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b29_w7 (.D(wdl[29]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b29_r7 (.A(q7_n[29]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_29_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b29_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b29_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b29_mst (.D(WD[29]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b29_col (.A(mq_n[29]), .Y(wdl[29])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b29_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b30_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b30_sel (.A0(A0[30]), .A1(A1[30]), .A2(A2[30]), .A3(A3[30]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b30_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b30_rot (.A0(opn[30]), .A1(opn[29]), .A2(opn[28]), .A3(opn[27]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b30_sh2 (.A0(r2[30]), .A1(r2[26]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b30_drv (.A(r3[30]), .TE_B(oe_buf_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b30_hold (.A(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b30_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b30_w0 (.D(wdl[30]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r0 (.A(q0_n[30]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b30_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b30_w1 (.D(wdl[30]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r1 (.A(q1_n[30]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b30_w2 (.D(wdl[30]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r2 (.A(q2_n[30]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b30_w3 (.D(wdl[30]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r3 (.A(q3_n[30]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b30_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b30_w4 (.D(wdl[30]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r4 (.A(q4_n[30]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b30_w5 (.D(wdl[30]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r5 (.A(q5_n[30]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b30_w6 (.D(wdl[30]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r6 (.A(q6_n[30]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b30_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b30_w7 (.D(wdl[30]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b30_r7 (.A(q7_n[30]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_30_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b30_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b30_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b30_mst (.D(WD[30]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b30_col (.A(mq_n[30]), .Y(wdl[30])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b30_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b31_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b31_sel (.A0(A0[31]), .A1(A1[31]), .A2(A2[31]), .A3(A3[31]), .S0(s0_g3), .S0_B(s0_b_g3), .S1(s1_g3), .S1_B(s1_b_g3), .Y(opn[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b31_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b31_rot (.A0(opn[31]), .A1(opn[30]), .A2(opn[29]), .A3(opn[28]), .S0(sh0_g3), .S0_B(sh0_b_g3), .S1(sh1_g3), .S1_B(sh1_b_g3), .Y(r2[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b31_sh2 (.A0(r2[31]), .A1(r2[27]), .S(sh2_g3), .S_B(sh2_b_g3), .Y(r3[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b31_drv (.A(r3[31]), .TE_B(oe_buf_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b31_hold (.A(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b31_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b31_w0 (.D(wdl[31]), .G(wck0_g3), .G_B(wckb0_g3), .Q_N(q0_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r0 (.A(q0_n[31]), .E(re0_g3), .E_B(reb0_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b31_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b31_w1 (.D(wdl[31]), .G(wck1_g3), .G_B(wckb1_g3), .Q_N(q1_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r1 (.A(q1_n[31]), .E(re1_g3), .E_B(reb1_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b31_w2 (.D(wdl[31]), .G(wck2_g3), .G_B(wckb2_g3), .Q_N(q2_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r2 (.A(q2_n[31]), .E(re2_g3), .E_B(reb2_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b31_w3 (.D(wdl[31]), .G(wck3_g3), .G_B(wckb3_g3), .Q_N(q3_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r3 (.A(q3_n[31]), .E(re3_g3), .E_B(reb3_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b31_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b31_w4 (.D(wdl[31]), .G(wck4_g3), .G_B(wckb4_g3), .Q_N(q4_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r4 (.A(q4_n[31]), .E(re4_g3), .E_B(reb4_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b31_w5 (.D(wdl[31]), .G(wck5_g3), .G_B(wckb5_g3), .Q_N(q5_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r5 (.A(q5_n[31]), .E(re5_g3), .E_B(reb5_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b31_w6 (.D(wdl[31]), .G(wck6_g3), .G_B(wckb6_g3), .Q_N(q6_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r6 (.A(q6_n[31]), .E(re6_g3), .E_B(reb6_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b31_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b31_w7 (.D(wdl[31]), .G(wck7_g3), .G_B(wckb7_g3), .Q_N(q7_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b31_r7 (.A(q7_n[31]), .E(re7_g3), .E_B(reb7_g3), .Z(Y_31_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b31_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b31_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b31_mst (.D(WD[31]), .G(ckmb_g3), .G_B(ckm_g3), .Q_N(mq_n[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b31_col (.A(mq_n[31]), .Y(wdl[31])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b31_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g0_d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g0_d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g0_d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g0_d_ds0 (.A(S[0]), .X(s0_g0), .X_B(s0_b_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g0_d_ds1 (.A(S[1]), .X(s1_g0), .X_B(s1_b_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g0_d_dh0 (.A(SH[0]), .X(sh0_g0), .X_B(sh0_b_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g0_d_dh1 (.A(SH[1]), .X(sh1_g0), .X_B(sh1_b_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g0_d_dh2 (.A(SH[2]), .X(sh2_g0), .X_B(sh2_b_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__buf_4 g0_d_doe (.A(OE_N), .X(oe_buf_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn0 (.A(rh_n0_g0), .B(RE_N), .Y(re0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri0 (.A(re0_g0), .Y(reb0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn1 (.A(rh_n1_g0), .B(RE_N), .Y(re1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri1 (.A(re1_g0), .Y(reb1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn2 (.A(rh_n2_g0), .B(RE_N), .Y(re2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri2 (.A(re2_g0), .Y(reb2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn3 (.A(rh_n3_g0), .B(RE_N), .Y(re3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri3 (.A(re3_g0), .Y(reb3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn4 (.A(rh_n4_g0), .B(RE_N), .Y(re4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri4 (.A(re4_g0), .Y(reb4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn5 (.A(rh_n5_g0), .B(RE_N), .Y(re5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri5 (.A(re5_g0), .Y(reb5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn6 (.A(rh_n6_g0), .B(RE_N), .Y(re6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri6 (.A(re6_g0), .Y(reb6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d_rn7 (.A(rh_n7_g0), .B(RE_N), .Y(re7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d_ri7 (.A(re7_g0), .Y(reb7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g0_d_dck (.A(CLK), .X(ckm_g0), .X_B(ckmb_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill23 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill24 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d_fill25 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d_fill26 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g0_d_fill27 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g0_d1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g0_d1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g0_d1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc0 (.CLK(CLK), .WCK(wck0_g0), .WCK_B(wckb0_g0), .WE(wsel0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc1 (.CLK(CLK), .WCK(wck1_g0), .WCK_B(wckb1_g0), .WE(wsel1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc2 (.CLK(CLK), .WCK(wck2_g0), .WCK_B(wckb2_g0), .WE(wsel2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc3 (.CLK(CLK), .WCK(wck3_g0), .WCK_B(wckb3_g0), .WE(wsel3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc4 (.CLK(CLK), .WCK(wck4_g0), .WCK_B(wckb4_g0), .WE(wsel4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc5 (.CLK(CLK), .WCK(wck5_g0), .WCK_B(wckb5_g0), .WE(wsel5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc6 (.CLK(CLK), .WCK(wck6_g0), .WCK_B(wckb6_g0), .WE(wsel6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g0_d1_wc7 (.CLK(CLK), .WCK(wck7_g0), .WCK_B(wckb7_g0), .WE(wsel7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d1_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g0_d1_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d1_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d1_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g0_d1_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d1_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g0_d2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g0_d2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g0_d2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g0_d2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_iwe (.A(WE), .Y(wen_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_iwa0 (.A(WA[0]), .Y(wan0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_iwa1 (.A(WA[1]), .Y(wan1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_iwa2 (.A(WA[2]), .Y(wan2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd0 (.A(wan0_g0), .B(wan1_g0), .C(wan2_g0), .Y(wh_n0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws0 (.A(wh_n0_g0), .B(wen_g0), .Y(wsel0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_ira0 (.A(RA[0]), .Y(ran0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_ira1 (.A(RA[1]), .Y(ran1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g0_d2_ira2 (.A(RA[2]), .Y(ran2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd0 (.A(ran0_g0), .B(ran1_g0), .C(ran2_g0), .Y(rh_n0_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd1 (.A(WA[0]), .B(wan1_g0), .C(wan2_g0), .Y(wh_n1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws1 (.A(wh_n1_g0), .B(wen_g0), .Y(wsel1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd1 (.A(RA[0]), .B(ran1_g0), .C(ran2_g0), .Y(rh_n1_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd2 (.A(wan0_g0), .B(WA[1]), .C(wan2_g0), .Y(wh_n2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws2 (.A(wh_n2_g0), .B(wen_g0), .Y(wsel2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd2 (.A(ran0_g0), .B(RA[1]), .C(ran2_g0), .Y(rh_n2_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd3 (.A(WA[0]), .B(WA[1]), .C(wan2_g0), .Y(wh_n3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws3 (.A(wh_n3_g0), .B(wen_g0), .Y(wsel3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd3 (.A(RA[0]), .B(RA[1]), .C(ran2_g0), .Y(rh_n3_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd4 (.A(wan0_g0), .B(wan1_g0), .C(WA[2]), .Y(wh_n4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws4 (.A(wh_n4_g0), .B(wen_g0), .Y(wsel4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd4 (.A(ran0_g0), .B(ran1_g0), .C(RA[2]), .Y(rh_n4_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd5 (.A(WA[0]), .B(wan1_g0), .C(WA[2]), .Y(wh_n5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws5 (.A(wh_n5_g0), .B(wen_g0), .Y(wsel5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd5 (.A(RA[0]), .B(ran1_g0), .C(RA[2]), .Y(rh_n5_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd6 (.A(wan0_g0), .B(WA[1]), .C(WA[2]), .Y(wh_n6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws6 (.A(wh_n6_g0), .B(wen_g0), .Y(wsel6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd6 (.A(ran0_g0), .B(RA[1]), .C(RA[2]), .Y(rh_n6_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_wd7 (.A(WA[0]), .B(WA[1]), .C(WA[2]), .Y(wh_n7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g0_d2_ws7 (.A(wh_n7_g0), .B(wen_g0), .Y(wsel7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g0_d2_rd7 (.A(RA[0]), .B(RA[1]), .C(RA[2]), .Y(rh_n7_g0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d2_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g0_d2_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g0_d2_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g0_d2_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g0_d2_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g1_d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g1_d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g1_d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g1_d_ds0 (.A(S[0]), .X(s0_g1), .X_B(s0_b_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g1_d_ds1 (.A(S[1]), .X(s1_g1), .X_B(s1_b_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g1_d_dh0 (.A(SH[0]), .X(sh0_g1), .X_B(sh0_b_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g1_d_dh1 (.A(SH[1]), .X(sh1_g1), .X_B(sh1_b_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g1_d_dh2 (.A(SH[2]), .X(sh2_g1), .X_B(sh2_b_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__buf_4 g1_d_doe (.A(OE_N), .X(oe_buf_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn0 (.A(rh_n0_g1), .B(RE_N), .Y(re0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri0 (.A(re0_g1), .Y(reb0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn1 (.A(rh_n1_g1), .B(RE_N), .Y(re1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri1 (.A(re1_g1), .Y(reb1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn2 (.A(rh_n2_g1), .B(RE_N), .Y(re2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri2 (.A(re2_g1), .Y(reb2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn3 (.A(rh_n3_g1), .B(RE_N), .Y(re3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri3 (.A(re3_g1), .Y(reb3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn4 (.A(rh_n4_g1), .B(RE_N), .Y(re4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri4 (.A(re4_g1), .Y(reb4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn5 (.A(rh_n5_g1), .B(RE_N), .Y(re5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri5 (.A(re5_g1), .Y(reb5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn6 (.A(rh_n6_g1), .B(RE_N), .Y(re6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri6 (.A(re6_g1), .Y(reb6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d_rn7 (.A(rh_n7_g1), .B(RE_N), .Y(re7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d_ri7 (.A(re7_g1), .Y(reb7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g1_d_dck (.A(CLK), .X(ckm_g1), .X_B(ckmb_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill23 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill24 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d_fill25 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d_fill26 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g1_d_fill27 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g1_d1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g1_d1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g1_d1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc0 (.CLK(CLK), .WCK(wck0_g1), .WCK_B(wckb0_g1), .WE(wsel0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc1 (.CLK(CLK), .WCK(wck1_g1), .WCK_B(wckb1_g1), .WE(wsel1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc2 (.CLK(CLK), .WCK(wck2_g1), .WCK_B(wckb2_g1), .WE(wsel2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc3 (.CLK(CLK), .WCK(wck3_g1), .WCK_B(wckb3_g1), .WE(wsel3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc4 (.CLK(CLK), .WCK(wck4_g1), .WCK_B(wckb4_g1), .WE(wsel4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc5 (.CLK(CLK), .WCK(wck5_g1), .WCK_B(wckb5_g1), .WE(wsel5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc6 (.CLK(CLK), .WCK(wck6_g1), .WCK_B(wckb6_g1), .WE(wsel6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g1_d1_wc7 (.CLK(CLK), .WCK(wck7_g1), .WCK_B(wckb7_g1), .WE(wsel7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d1_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g1_d1_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d1_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d1_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g1_d1_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d1_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g1_d2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g1_d2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g1_d2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g1_d2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_iwe (.A(WE), .Y(wen_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_iwa0 (.A(WA[0]), .Y(wan0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_iwa1 (.A(WA[1]), .Y(wan1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_iwa2 (.A(WA[2]), .Y(wan2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd0 (.A(wan0_g1), .B(wan1_g1), .C(wan2_g1), .Y(wh_n0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws0 (.A(wh_n0_g1), .B(wen_g1), .Y(wsel0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_ira0 (.A(RA[0]), .Y(ran0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_ira1 (.A(RA[1]), .Y(ran1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g1_d2_ira2 (.A(RA[2]), .Y(ran2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd0 (.A(ran0_g1), .B(ran1_g1), .C(ran2_g1), .Y(rh_n0_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd1 (.A(WA[0]), .B(wan1_g1), .C(wan2_g1), .Y(wh_n1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws1 (.A(wh_n1_g1), .B(wen_g1), .Y(wsel1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd1 (.A(RA[0]), .B(ran1_g1), .C(ran2_g1), .Y(rh_n1_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd2 (.A(wan0_g1), .B(WA[1]), .C(wan2_g1), .Y(wh_n2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws2 (.A(wh_n2_g1), .B(wen_g1), .Y(wsel2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd2 (.A(ran0_g1), .B(RA[1]), .C(ran2_g1), .Y(rh_n2_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd3 (.A(WA[0]), .B(WA[1]), .C(wan2_g1), .Y(wh_n3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws3 (.A(wh_n3_g1), .B(wen_g1), .Y(wsel3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd3 (.A(RA[0]), .B(RA[1]), .C(ran2_g1), .Y(rh_n3_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd4 (.A(wan0_g1), .B(wan1_g1), .C(WA[2]), .Y(wh_n4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws4 (.A(wh_n4_g1), .B(wen_g1), .Y(wsel4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd4 (.A(ran0_g1), .B(ran1_g1), .C(RA[2]), .Y(rh_n4_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd5 (.A(WA[0]), .B(wan1_g1), .C(WA[2]), .Y(wh_n5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws5 (.A(wh_n5_g1), .B(wen_g1), .Y(wsel5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd5 (.A(RA[0]), .B(ran1_g1), .C(RA[2]), .Y(rh_n5_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd6 (.A(wan0_g1), .B(WA[1]), .C(WA[2]), .Y(wh_n6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws6 (.A(wh_n6_g1), .B(wen_g1), .Y(wsel6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd6 (.A(ran0_g1), .B(RA[1]), .C(RA[2]), .Y(rh_n6_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_wd7 (.A(WA[0]), .B(WA[1]), .C(WA[2]), .Y(wh_n7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g1_d2_ws7 (.A(wh_n7_g1), .B(wen_g1), .Y(wsel7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g1_d2_rd7 (.A(RA[0]), .B(RA[1]), .C(RA[2]), .Y(rh_n7_g1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d2_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g1_d2_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g1_d2_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g1_d2_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g1_d2_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g2_d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g2_d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g2_d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g2_d_ds0 (.A(S[0]), .X(s0_g2), .X_B(s0_b_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g2_d_ds1 (.A(S[1]), .X(s1_g2), .X_B(s1_b_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g2_d_dh0 (.A(SH[0]), .X(sh0_g2), .X_B(sh0_b_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g2_d_dh1 (.A(SH[1]), .X(sh1_g2), .X_B(sh1_b_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g2_d_dh2 (.A(SH[2]), .X(sh2_g2), .X_B(sh2_b_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__buf_4 g2_d_doe (.A(OE_N), .X(oe_buf_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn0 (.A(rh_n0_g2), .B(RE_N), .Y(re0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri0 (.A(re0_g2), .Y(reb0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn1 (.A(rh_n1_g2), .B(RE_N), .Y(re1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri1 (.A(re1_g2), .Y(reb1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn2 (.A(rh_n2_g2), .B(RE_N), .Y(re2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri2 (.A(re2_g2), .Y(reb2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn3 (.A(rh_n3_g2), .B(RE_N), .Y(re3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri3 (.A(re3_g2), .Y(reb3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn4 (.A(rh_n4_g2), .B(RE_N), .Y(re4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri4 (.A(re4_g2), .Y(reb4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn5 (.A(rh_n5_g2), .B(RE_N), .Y(re5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri5 (.A(re5_g2), .Y(reb5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn6 (.A(rh_n6_g2), .B(RE_N), .Y(re6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri6 (.A(re6_g2), .Y(reb6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d_rn7 (.A(rh_n7_g2), .B(RE_N), .Y(re7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d_ri7 (.A(re7_g2), .Y(reb7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g2_d_dck (.A(CLK), .X(ckm_g2), .X_B(ckmb_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill23 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill24 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d_fill25 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d_fill26 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g2_d_fill27 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g2_d1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g2_d1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g2_d1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc0 (.CLK(CLK), .WCK(wck0_g2), .WCK_B(wckb0_g2), .WE(wsel0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc1 (.CLK(CLK), .WCK(wck1_g2), .WCK_B(wckb1_g2), .WE(wsel1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc2 (.CLK(CLK), .WCK(wck2_g2), .WCK_B(wckb2_g2), .WE(wsel2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc3 (.CLK(CLK), .WCK(wck3_g2), .WCK_B(wckb3_g2), .WE(wsel3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc4 (.CLK(CLK), .WCK(wck4_g2), .WCK_B(wckb4_g2), .WE(wsel4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc5 (.CLK(CLK), .WCK(wck5_g2), .WCK_B(wckb5_g2), .WE(wsel5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc6 (.CLK(CLK), .WCK(wck6_g2), .WCK_B(wckb6_g2), .WE(wsel6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g2_d1_wc7 (.CLK(CLK), .WCK(wck7_g2), .WCK_B(wckb7_g2), .WE(wsel7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d1_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g2_d1_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d1_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d1_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g2_d1_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d1_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g2_d2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g2_d2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g2_d2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g2_d2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_iwe (.A(WE), .Y(wen_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_iwa0 (.A(WA[0]), .Y(wan0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_iwa1 (.A(WA[1]), .Y(wan1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_iwa2 (.A(WA[2]), .Y(wan2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd0 (.A(wan0_g2), .B(wan1_g2), .C(wan2_g2), .Y(wh_n0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws0 (.A(wh_n0_g2), .B(wen_g2), .Y(wsel0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_ira0 (.A(RA[0]), .Y(ran0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_ira1 (.A(RA[1]), .Y(ran1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g2_d2_ira2 (.A(RA[2]), .Y(ran2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd0 (.A(ran0_g2), .B(ran1_g2), .C(ran2_g2), .Y(rh_n0_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd1 (.A(WA[0]), .B(wan1_g2), .C(wan2_g2), .Y(wh_n1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws1 (.A(wh_n1_g2), .B(wen_g2), .Y(wsel1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd1 (.A(RA[0]), .B(ran1_g2), .C(ran2_g2), .Y(rh_n1_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd2 (.A(wan0_g2), .B(WA[1]), .C(wan2_g2), .Y(wh_n2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws2 (.A(wh_n2_g2), .B(wen_g2), .Y(wsel2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd2 (.A(ran0_g2), .B(RA[1]), .C(ran2_g2), .Y(rh_n2_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd3 (.A(WA[0]), .B(WA[1]), .C(wan2_g2), .Y(wh_n3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws3 (.A(wh_n3_g2), .B(wen_g2), .Y(wsel3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd3 (.A(RA[0]), .B(RA[1]), .C(ran2_g2), .Y(rh_n3_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd4 (.A(wan0_g2), .B(wan1_g2), .C(WA[2]), .Y(wh_n4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws4 (.A(wh_n4_g2), .B(wen_g2), .Y(wsel4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd4 (.A(ran0_g2), .B(ran1_g2), .C(RA[2]), .Y(rh_n4_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd5 (.A(WA[0]), .B(wan1_g2), .C(WA[2]), .Y(wh_n5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws5 (.A(wh_n5_g2), .B(wen_g2), .Y(wsel5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd5 (.A(RA[0]), .B(ran1_g2), .C(RA[2]), .Y(rh_n5_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd6 (.A(wan0_g2), .B(WA[1]), .C(WA[2]), .Y(wh_n6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws6 (.A(wh_n6_g2), .B(wen_g2), .Y(wsel6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd6 (.A(ran0_g2), .B(RA[1]), .C(RA[2]), .Y(rh_n6_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_wd7 (.A(WA[0]), .B(WA[1]), .C(WA[2]), .Y(wh_n7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g2_d2_ws7 (.A(wh_n7_g2), .B(wen_g2), .Y(wsel7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g2_d2_rd7 (.A(RA[0]), .B(RA[1]), .C(RA[2]), .Y(rh_n7_g2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d2_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g2_d2_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g2_d2_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g2_d2_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g2_d2_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g3_d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g3_d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g3_d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g3_d_ds0 (.A(S[0]), .X(s0_g3), .X_B(s0_b_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g3_d_ds1 (.A(S[1]), .X(s1_g3), .X_B(s1_b_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 g3_d_dh0 (.A(SH[0]), .X(sh0_g3), .X_B(sh0_b_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g3_d_dh1 (.A(SH[1]), .X(sh1_g3), .X_B(sh1_b_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g3_d_dh2 (.A(SH[2]), .X(sh2_g3), .X_B(sh2_b_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__buf_4 g3_d_doe (.A(OE_N), .X(oe_buf_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn0 (.A(rh_n0_g3), .B(RE_N), .Y(re0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri0 (.A(re0_g3), .Y(reb0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn1 (.A(rh_n1_g3), .B(RE_N), .Y(re1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri1 (.A(re1_g3), .Y(reb1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn2 (.A(rh_n2_g3), .B(RE_N), .Y(re2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri2 (.A(re2_g3), .Y(reb2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn3 (.A(rh_n3_g3), .B(RE_N), .Y(re3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri3 (.A(re3_g3), .Y(reb3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn4 (.A(rh_n4_g3), .B(RE_N), .Y(re4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri4 (.A(re4_g3), .Y(reb4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn5 (.A(rh_n5_g3), .B(RE_N), .Y(re5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri5 (.A(re5_g3), .Y(reb5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn6 (.A(rh_n6_g3), .B(RE_N), .Y(re6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri6 (.A(re6_g3), .Y(reb6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d_rn7 (.A(rh_n7_g3), .B(RE_N), .Y(re7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d_ri7 (.A(re7_g3), .Y(reb7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 g3_d_dck (.A(CLK), .X(ckm_g3), .X_B(ckmb_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill23 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill24 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d_fill25 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d_fill26 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g3_d_fill27 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g3_d1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g3_d1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g3_d1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc0 (.CLK(CLK), .WCK(wck0_g3), .WCK_B(wckb0_g3), .WE(wsel0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc1 (.CLK(CLK), .WCK(wck1_g3), .WCK_B(wckb1_g3), .WE(wsel1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc2 (.CLK(CLK), .WCK(wck2_g3), .WCK_B(wckb2_g3), .WE(wsel2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc3 (.CLK(CLK), .WCK(wck3_g3), .WCK_B(wckb3_g3), .WE(wsel3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc4 (.CLK(CLK), .WCK(wck4_g3), .WCK_B(wckb4_g3), .WE(wsel4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc5 (.CLK(CLK), .WCK(wck5_g3), .WCK_B(wckb5_g3), .WE(wsel5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc6 (.CLK(CLK), .WCK(wck6_g3), .WCK_B(wckb6_g3), .WE(wsel6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 g3_d1_wc7 (.CLK(CLK), .WCK(wck7_g3), .WCK_B(wckb7_g3), .WE(wsel7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d1_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g3_d1_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d1_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d1_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g3_d1_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d1_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 g3_d2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 g3_d2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 g3_d2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 g3_d2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_iwe (.A(WE), .Y(wen_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_iwa0 (.A(WA[0]), .Y(wan0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_iwa1 (.A(WA[1]), .Y(wan1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_iwa2 (.A(WA[2]), .Y(wan2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd0 (.A(wan0_g3), .B(wan1_g3), .C(wan2_g3), .Y(wh_n0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws0 (.A(wh_n0_g3), .B(wen_g3), .Y(wsel0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_ira0 (.A(RA[0]), .Y(ran0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_ira1 (.A(RA[1]), .Y(ran1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 g3_d2_ira2 (.A(RA[2]), .Y(ran2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd0 (.A(ran0_g3), .B(ran1_g3), .C(ran2_g3), .Y(rh_n0_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd1 (.A(WA[0]), .B(wan1_g3), .C(wan2_g3), .Y(wh_n1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws1 (.A(wh_n1_g3), .B(wen_g3), .Y(wsel1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd1 (.A(RA[0]), .B(ran1_g3), .C(ran2_g3), .Y(rh_n1_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd2 (.A(wan0_g3), .B(WA[1]), .C(wan2_g3), .Y(wh_n2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws2 (.A(wh_n2_g3), .B(wen_g3), .Y(wsel2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd2 (.A(ran0_g3), .B(RA[1]), .C(ran2_g3), .Y(rh_n2_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd3 (.A(WA[0]), .B(WA[1]), .C(wan2_g3), .Y(wh_n3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws3 (.A(wh_n3_g3), .B(wen_g3), .Y(wsel3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd3 (.A(RA[0]), .B(RA[1]), .C(ran2_g3), .Y(rh_n3_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd4 (.A(wan0_g3), .B(wan1_g3), .C(WA[2]), .Y(wh_n4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws4 (.A(wh_n4_g3), .B(wen_g3), .Y(wsel4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd4 (.A(ran0_g3), .B(ran1_g3), .C(RA[2]), .Y(rh_n4_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd5 (.A(WA[0]), .B(wan1_g3), .C(WA[2]), .Y(wh_n5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws5 (.A(wh_n5_g3), .B(wen_g3), .Y(wsel5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd5 (.A(RA[0]), .B(ran1_g3), .C(RA[2]), .Y(rh_n5_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd6 (.A(wan0_g3), .B(WA[1]), .C(WA[2]), .Y(wh_n6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws6 (.A(wh_n6_g3), .B(wen_g3), .Y(wsel6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd6 (.A(ran0_g3), .B(RA[1]), .C(RA[2]), .Y(rh_n6_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_wd7 (.A(WA[0]), .B(WA[1]), .C(WA[2]), .Y(wh_n7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 g3_d2_ws7 (.A(wh_n7_g3), .B(wen_g3), .Y(wsel7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 g3_d2_rd7 (.A(RA[0]), .B(RA[1]), .C(RA[2]), .Y(rh_n7_g3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d2_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g3_d2_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 g3_d2_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 g3_d2_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 g3_d2_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
endmodule
