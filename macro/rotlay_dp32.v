// rotlay_dp32: structural netlist of rotlay_sc leaves, written by `rotlay assemble` from
// macro/slice.txt (width 32). The behaviour it must have is macro/rotlay_dp_behav.v.
`timescale 1ns/1ps
module rotlay_dp32 (A0, A1, A2, A3, S, SH, OE_N, Y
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
  output [31:0] Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`else
  supply1 VPWR;
  supply0 VGND;
`endif
  wire oe_buf_g0;
  wire oe_buf_g1;
  wire oe_buf_g2;
  wire oe_buf_g3;
  wire [31:0] opn;
  wire [31:0] r2;
  wire [31:0] r3;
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
endmodule
