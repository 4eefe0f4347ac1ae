// rotlay_dp16: structural netlist of rotlay_sc leaves, written by `rotlay assemble` from
// macro/slice.txt (width 16). The behaviour it must have is macro/rotlay_dp_behav.v.
`timescale 1ns/1ps
module rotlay_dp16 (A0, A1, A2, A3, S, SH, OE_N, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND
`endif
);
  input [15:0] A0;
  input [15:0] A1;
  input [15:0] A2;
  input [15:0] A3;
  input [1:0] S;
  input [2:0] SH;
  input OE_N;
  output [15:0] Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`else
  supply1 VPWR;
  supply0 VGND;
`endif
  wire oe_buf_g0;
  wire oe_buf_g1;
  wire [15:0] opn;
  wire [15:0] r2;
  wire [15:0] r3;
  wire s0_b_g0;
  wire s0_b_g1;
  wire s0_g0;
  wire s0_g1;
  wire s1_b_g0;
  wire s1_b_g1;
  wire s1_g0;
  wire s1_g1;
  wire sh0_b_g0;
  wire sh0_b_g1;
  wire sh0_g0;
  wire sh0_g1;
  wire sh1_b_g0;
  wire sh1_b_g1;
  wire sh1_g0;
  wire sh1_g1;
  wire sh2_b_g0;
  wire sh2_b_g1;
  wire sh2_g0;
  wire sh2_g1;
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
  wire Y_1_io;
  tran (Y[1], Y_1_io);
  wire Y_2_io;
  tran (Y[2], Y_2_io);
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
  rotlay_sc__mux4i_2 b0_rot (.A0(opn[0]), .A1(opn[15]), .A2(opn[14]), .A3(opn[13]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b0_sh2 (.A0(r2[0]), .A1(r2[12]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[0])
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
  rotlay_sc__mux4i_2 b1_rot (.A0(opn[1]), .A1(opn[0]), .A2(opn[15]), .A3(opn[14]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b1_sh2 (.A0(r2[1]), .A1(r2[13]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[1])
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
  rotlay_sc__mux4i_2 b2_rot (.A0(opn[2]), .A1(opn[1]), .A2(opn[0]), .A3(opn[15]), .S0(sh0_g0), .S0_B(sh0_b_g0), .S1(sh1_g0), .S1_B(sh1_b_g0), .Y(r2[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b2_sh2 (.A0(r2[2]), .A1(r2[14]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[2])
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
  rotlay_sc__mux2i_1 b3_sh2 (.A0(r2[3]), .A1(r2[15]), .S(sh2_g0), .S_B(sh2_b_g0), .Y(r3[3])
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
endmodule
