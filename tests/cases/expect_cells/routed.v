// A hand-written stand-in of a routed netlist for tests/flow/test_expect_cells.py: two
// instances of rotlay_sd__dfrtp_1, one of rotlay_sd__dfstp_1, and a name that only contains
// the cell's name (it must not count).
module t (input clk, input rst_n, input d, output q0, output q1, output q2);
  rotlay_sd__dfrtp_1 r0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q0));
  rotlay_sd__dfrtp_1 \r1[0]  (.CLK(clk), .D(q0), .RESET_B(rst_n), .Q(q1));
  rotlay_sd__dfstp_1 s0 (.CLK(clk), .D(q1), .SET_B(rst_n), .Q(q2));
  rotlay_sd__dfrtp_1x2 not_it (.A(d));
endmodule
