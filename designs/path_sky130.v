// Path of kit sky130 for xd::correlate
// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl
module path_sky130 (clk, din);
  input clk, din;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__sdfxtp_1 u1 (.CLK(clk), .D(din), .Q(n1), .SCD(1'b0), .SCE(1'b0));
  sky130_fd_sc_hd__a2111oi_1 u2 (.D1(n1), .Y(n2), .A1(1'b1), .A2(1'b0), .B1(1'b0), .C1(1'b0));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .Y(n3), .A1(1'b1), .S(1'b0));
  sky130_fd_sc_hd__fa_1 u4 (.A(n3), .COUT(n4), .B(1'b0), .CIN(1'b1));
  sky130_fd_sc_hd__buf_8 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__sdfxtp_1 u9 (.CLK(clk), .D(n5), .SCD(1'b0), .SCE(1'b0));
  sky130_fd_sc_hd__a2111oi_1 l1 (.B1(n5), .A1(1'b0), .A2(1'b0), .C1(1'b0), .D1(1'b0));
  sky130_fd_sc_hd__a2111oi_1 l2 (.D1(n5), .A1(1'b0), .A2(1'b0), .B1(1'b0), .C1(1'b0));
endmodule
