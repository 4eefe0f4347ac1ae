// rotlay_dp8_sd: structural netlist of rotlay_sd leaves, written by `rotlay assemble` from
// macro/slice.txt (width 8). The behaviour it must have is macro/rotlay_dp_behav.v.
`timescale 1ns/1ps
module rotlay_dp8_sd (A0, A1, A2, A3, S, SH, OE_N, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND
`endif
);
  input [7:0] A0;
  input [7:0] A1;
  input [7:0] A2;
  input [7:0] A3;
  input [1:0] S;
  input [2:0] SH;
  input OE_N;
  output [7:0] Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`else
  supply1 VPWR;
  supply0 VGND;
`endif
  wire oe_buf;
  wire [7:0] opn;
  wire [7:0] r2;
  wire [7:0] r3;
  wire s0;
  wire s0_b;
  wire s1;
  wire s1_b;
  wire sh0;
  wire sh0_b;
  wire sh1;
  wire sh1_b;
  wire sh2;
  wire sh2_b;
  wire Y_0_io;
  tran (Y[0], Y_0_io);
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
  rotlay_sd__endcap_1 b0_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b0_sel (.A0(A0[0]), .A1(A1[0]), .A2(A2[0]), .A3(A3[0]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b0_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b0_rot (.A0(opn[0]), .A1(opn[7]), .A2(opn[6]), .A3(opn[5]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b0_sh2 (.A0(r2[0]), .A1(r2[4]), .S(sh2), .S_B(sh2_b), .Y(r3[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b0_drv (.A(r3[0]), .TE_B(oe_buf), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b0_hold (.A(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b0_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b0_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b1_sel (.A0(A0[1]), .A1(A1[1]), .A2(A2[1]), .A3(A3[1]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b1_rot (.A0(opn[1]), .A1(opn[0]), .A2(opn[7]), .A3(opn[6]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b1_sh2 (.A0(r2[1]), .A1(r2[5]), .S(sh2), .S_B(sh2_b), .Y(r3[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b1_drv (.A(r3[1]), .TE_B(oe_buf), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b1_hold (.A(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b2_sel (.A0(A0[2]), .A1(A1[2]), .A2(A2[2]), .A3(A3[2]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b2_rot (.A0(opn[2]), .A1(opn[1]), .A2(opn[0]), .A3(opn[7]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b2_sh2 (.A0(r2[2]), .A1(r2[6]), .S(sh2), .S_B(sh2_b), .Y(r3[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b2_drv (.A(r3[2]), .TE_B(oe_buf), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b2_hold (.A(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b3_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b3_sel (.A0(A0[3]), .A1(A1[3]), .A2(A2[3]), .A3(A3[3]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b3_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b3_rot (.A0(opn[3]), .A1(opn[2]), .A2(opn[1]), .A3(opn[0]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b3_sh2 (.A0(r2[3]), .A1(r2[7]), .S(sh2), .S_B(sh2_b), .Y(r3[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b3_drv (.A(r3[3]), .TE_B(oe_buf), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b3_hold (.A(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b3_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b3_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b4_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b4_sel (.A0(A0[4]), .A1(A1[4]), .A2(A2[4]), .A3(A3[4]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b4_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b4_rot (.A0(opn[4]), .A1(opn[3]), .A2(opn[2]), .A3(opn[1]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b4_sh2 (.A0(r2[4]), .A1(r2[0]), .S(sh2), .S_B(sh2_b), .Y(r3[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b4_drv (.A(r3[4]), .TE_B(oe_buf), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b4_hold (.A(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b4_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b4_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b5_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b5_sel (.A0(A0[5]), .A1(A1[5]), .A2(A2[5]), .A3(A3[5]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b5_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b5_rot (.A0(opn[5]), .A1(opn[4]), .A2(opn[3]), .A3(opn[2]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b5_sh2 (.A0(r2[5]), .A1(r2[1]), .S(sh2), .S_B(sh2_b), .Y(r3[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b5_drv (.A(r3[5]), .TE_B(oe_buf), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b5_hold (.A(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b5_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b5_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b6_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b6_sel (.A0(A0[6]), .A1(A1[6]), .A2(A2[6]), .A3(A3[6]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b6_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b6_rot (.A0(opn[6]), .A1(opn[5]), .A2(opn[4]), .A3(opn[3]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b6_sh2 (.A0(r2[6]), .A1(r2[2]), .S(sh2), .S_B(sh2_b), .Y(r3[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b6_drv (.A(r3[6]), .TE_B(oe_buf), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b6_hold (.A(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b6_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b6_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 b7_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux4i_2 b7_sel (.A0(A0[7]), .A1(A1[7]), .A2(A2[7]), .A3(A3[7]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b7_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__mux4i_2 b7_rot (.A0(opn[7]), .A1(opn[6]), .A2(opn[5]), .A3(opn[4]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__mux2i_1 b7_sh2 (.A0(r2[7]), .A1(r2[3]), .S(sh2), .S_B(sh2_b), .Y(r3[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__einvn_2 b7_drv (.A(r3[7]), .TE_B(oe_buf), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__bushold_1 b7_hold (.A(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 b7_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 b7_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__endcap_1 d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__tap_1 d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__tap_1 d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sd__endcap_1 d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__seldrv_2 d_ds0 (.A(S[0]), .X(s0), .X_B(s0_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__seldrv_1 d_ds1 (.A(S[1]), .X(s1), .X_B(s1_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__seldrv_2 d_dh0 (.A(SH[0]), .X(sh0), .X_B(sh0_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__seldrv_1 d_dh1 (.A(SH[1]), .X(sh1), .X_B(sh1_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__seldrv_1 d_dh2 (.A(SH[2]), .X(sh2), .X_B(sh2_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__buf_4 d_doe (.A(OE_N), .X(oe_buf)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_4 d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_2 d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_1 d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_4 d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_2 d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_1 d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_4 d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_4 d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_4 d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sd__spacer_1 d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
endmodule
