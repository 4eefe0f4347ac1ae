// Tiny design for the OpenSTA check of lib/rotlay_dp<W>__*.lib (macro/char/sta_check.sh):
// one rotlay_dp<W> between the top ports.  sta_check.sh writes a copy with @W@ set.
module rotlay_dp@W@_sta_top (
  input [@W@-1:0] a0, a1, a2, a3,
  input [1:0] s,
  input [2:0] sh,
  input oe_n,
  output [@W@-1:0] y
);
  rotlay_dp@W@ u_dp (.A0(a0), .A1(a1), .A2(a2), .A3(a3), .S(s), .SH(sh), .OE_N(oe_n), .Y(y));
endmodule
