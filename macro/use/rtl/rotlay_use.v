// rotlay_use: a small block that uses rotlay_dp<W> as a hard macro (macro/use/README.md).
// Every macro input is driven by a sky130_fd_sc_hd flip-flop fed from a top-level pin;
// every Y bit is captured by a flip-flop (Q) and all of them go into a registered parity
// bit (PAR).  The macro is instantiated by name and left as a black box (its Liberty
// comes in through ADDITIONAL_LIBS; its LEF and GDS through ADDITIONAL_LEFS/GDS).
// The width and the macro come from defines (ORFS VERILOG_DEFINES, iverilog -D):
// ROTLAY_W (default 8) and ROTLAY_DP (default rotlay_dp8).
`ifndef ROTLAY_W
`define ROTLAY_W 8
`endif
`ifndef ROTLAY_DP
`define ROTLAY_DP rotlay_dp8
`endif
module rotlay_use (
  input                      clk,
  input      [`ROTLAY_W-1:0] a0, a1, a2, a3,
  input      [1:0]           s,
  input      [2:0]           sh,
  input                      oe_n,
  output reg [`ROTLAY_W-1:0] q,
  output reg                 par
);
  reg [`ROTLAY_W-1:0] a0_r, a1_r, a2_r, a3_r;
  reg [1:0] s_r;
  reg [2:0] sh_r;
  reg       oe_n_r;
  wire [`ROTLAY_W-1:0] y;

  always @(posedge clk) begin
    a0_r <= a0; a1_r <= a1; a2_r <= a2; a3_r <= a3;
    s_r <= s; sh_r <= sh; oe_n_r <= oe_n;
    q <= y;
    par <= ^y;
  end

  `ROTLAY_DP u_dp (
    .A0(a0_r), .A1(a1_r), .A2(a2_r), .A3(a3_r),
    .S(s_r), .SH(sh_r), .OE_N(oe_n_r), .Y(y)
  );
endmodule
