// Written by xd::net tree -seed 1 -sinks 6 -kit sky130 -receivers cells
// excess-delay tcl/spef.tcl; every value comes from the generator
*SPEF "IEEE 1481-1998"
*DESIGN "tree_sky130_1_6_cells"
*DATE "not recorded"
*VENDOR "excess-delay"
*PROGRAM "xd::net"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n0 0.2981570375
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
*P n1 O
*P n2 O
*P n3 O
*I s1:CIN I *D sky130_fd_sc_hd__fa_1
*P n4 O
*P n5 O
*P n6 O
*I s2:A1 I *D sky130_fd_sc_hd__a2111oi_1
*P n7 O
*P n8 O
*I s3:A0 I *D sky130_fd_sc_hd__mux2i_2
*P n9 O
*P n10 O
*P n11 O
*P n12 O
*P n13 O
*P n14 O
*P n15 O
*P n16 O
*P n17 O
*P n18 O
*I s4:A I *D sky130_fd_sc_hd__fa_1
*I s5:A I *D sky130_fd_sc_hd__inv_1
*I s6:A2 I *D sky130_fd_sc_hd__a2111oi_1
*CAP
1 driver:X 0.02682585938
2 n1 0.01344525
3 n2 0.006722625
4 n3 0.01714700313
5 s1:CIN 0.00612793125
6 n4 0.00978228125
7 n5 0.01219984063
8 n6 0.0146174
9 s2:A1 0.0073087
10 n7 0.0121352
11 n8 0.0079120125
12 s3:A0 0.0018444125
13 n9 0.01581540625
14 n10 0.01581540625
15 n11 0.01581540625
16 n12 0.01581540625
17 n13 0.01581540625
18 n14 0.01581540625
19 n15 0.01581540625
20 n16 0.01581540625
21 n17 0.01581540625
22 n18 0.01382878438
23 s4:A 0.0019133625
24 s5:A 0.00243910625
25 s6:A2 0.0015686125
*RES
1 driver:X n1 69.6462
2 n1 n2 69.6462
3 driver:X n3 63.48519
4 n3 s1:CIN 63.48519
5 n3 n4 50.672075
6 n4 n5 50.672075
7 n5 n6 75.71792
8 n6 s2:A1 75.71792
9 driver:X n7 62.86016
10 n7 n8 62.86016
11 n8 s3:A0 19.10806
12 driver:X n9 81.923575
13 n9 n10 81.923575
14 n10 n11 81.923575
15 n11 n12 81.923575
16 n12 n13 81.923575
17 n13 n14 81.923575
18 n14 n15 81.923575
19 n15 n16 81.923575
20 n16 n17 81.923575
21 n17 n18 81.923575
22 n18 s4:A 19.82238
23 n18 s5:A 25.26907
24 n18 s6:A2 16.25078
*END
