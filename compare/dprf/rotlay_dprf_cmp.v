// Baseline RTL of rotlay_dprf<WIDTH> (issue 19), written independently of the macro's
// behavioural model (macro/rotlay_dprf_behav.v) and checked against it by
// macro/tb_dprf.v (-DNO_KEEPER). Synthesised by Yosys onto sky130_fd_sc_hd (flip-flops
// with a write enable, a read multiplexer, ebufn_1 onto the bus) and placed and routed by
// ORFS (compare/dprf/config.mk). No bus keeper: with OE_N and RE_N high Y floats.
// Checked by macro/tb_dprf.v -DNO_KEEPER (a floating bus when released; in a conflict
// the bench only asks the behaviour to report it).
`timescale 1ns/1ps
module rotlay_dprf_cmp #(parameter WIDTH = 8) (
  input  wire [WIDTH-1:0] A0, A1, A2, A3,
  input  wire [1:0]       S,
  input  wire [2:0]       SH,
  input  wire             OE_N,
  input  wire             CLK,
  input  wire             WE,
  input  wire [2:0]       WA,
  input  wire [WIDTH-1:0] WD,
  input  wire [2:0]       RA,
  input  wire             RE_N,
  output wire [WIDTH-1:0] Y
);
  reg [WIDTH-1:0] op;
  always @(*)
    case (S)
      2'b00:   op = A0;
      2'b01:   op = A1;
      2'b10:   op = A2;
      default: op = A3;
    endcase
  wire [WIDTH-1:0] r1, r2, r3;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : g_rot
      assign r1[i] = SH[0] ? op[(i + WIDTH - (1 % WIDTH)) % WIDTH] : op[i];
      assign r2[i] = SH[1] ? r1[(i + WIDTH - (2 % WIDTH)) % WIDTH] : r1[i];
      assign r3[i] = SH[2] ? r2[(i + WIDTH - (4 % WIDTH)) % WIDTH] : r2[i];
    end
  endgenerate
  // 8 words, written at the rising edge of CLK when WE; no reset
  reg [WIDTH-1:0] rf [0:7];
  always @(posedge CLK)
    if (WE) rf[WA] <= WD;
  wire [WIDTH-1:0] rd = rf[RA];
  // one tri-state driver a bus bit (an ebufn_1): Yosys and ORFS refuse two drivers on a
  // net (`check -assert -mapped` in ORFS's synthesis), so the shifter and the read port
  // share it through a multiplexer; in a conflict (OE_N = 0 and RE_N = 0) the shifter wins
  assign Y = (OE_N && RE_N) ? {WIDTH{1'bz}} : !OE_N ? r3 : rd;
endmodule

// the width-8 top that ORFS builds (its DESIGN_NAME)
module rotlay_dprf8 (
  input  wire [7:0] A0, A1, A2, A3,
  input  wire [1:0] S,
  input  wire [2:0] SH,
  input  wire       OE_N, CLK, WE,
  input  wire [2:0] WA,
  input  wire [7:0] WD,
  input  wire [2:0] RA,
  input  wire       RE_N,
  output wire [7:0] Y
);
  rotlay_dprf_cmp #(.WIDTH(8)) u (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), .SH(SH), .OE_N(OE_N), .CLK(CLK),
                                  .WE(WE), .WA(WA), .WD(WD), .RA(RA), .RE_N(RE_N), .Y(Y));
endmodule
