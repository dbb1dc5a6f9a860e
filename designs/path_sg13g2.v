// Path of kit sg13g2 for xd::correlate
// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl
module path_sg13g2 (clk, din);
  input clk, din;
  wire n1, n2, n3, n4, n5;
  sg13g2_dfrbp_1 u1 (.CLK(clk), .D(din), .Q(n1), .RESET_B(1'b1));
  sg13g2_a221oi_1 u2 (.A1(n1), .Y(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0));
  sg13g2_mux4_1 u3 (.A0(n2), .X(n3), .A1(1'b1), .A2(1'b0), .A3(1'b1), .S0(1'b0), .S1(1'b0));
  sg13g2_nor3_2 u4 (.A(n3), .Y(n4), .B(1'b0), .C(1'b0));
  sg13g2_buf_8 u5 (.A(n4), .X(n5));
  sg13g2_dfrbp_1 u9 (.CLK(clk), .D(n5), .RESET_B(1'b1));
  sg13g2_a221oi_1 l1 (.B2(n5), .A1(1'b0), .A2(1'b0), .B1(1'b0), .C1(1'b0));
  sg13g2_mux4_1 l2 (.A1(n5), .A0(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0));
endmodule
