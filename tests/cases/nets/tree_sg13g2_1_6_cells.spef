// Written by xd::net tree -seed 1 -sinks 6 -kit sg13g2 -receivers cells
// excess-delay tcl/spef.tcl; every value comes from the generator
*SPEF "IEEE 1481-1998"
*DESIGN "tree_sg13g2_1_6_cells"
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

*D_NET n0 0.2925285937
*CONN
*I driver:X O *D sg13g2_buf_8
*P n1 O
*P n2 O
*P n3 O
*I s1:B I *D sg13g2_nor3_2
*P n4 O
*P n5 O
*P n6 O
*I s2:A1 I *D sg13g2_a221oi_1
*P n7 O
*P n8 O
*I s3:A1 I *D sg13g2_mux4_1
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
*I s4:S1 I *D sg13g2_mux4_1
*I s5:A I *D sg13g2_inv_1
*I s6:A2 I *D sg13g2_a221oi_1
*CAP
1 driver:X 0.02631945563
2 n1 0.013191438
3 n2 0.006595719
4 n3 0.01682331147
5 s1:B 0.00601225155
6 n4 0.00959761675
7 n5 0.01196953877
8 n6 0.0143414608
9 s2:A1 0.0071707304
10 n7 0.0119061184
11 n8 0.0077626539
12 s3:A1 0.0018095947
13 n9 0.01551685175
14 n10 0.01551685175
15 n11 0.01551685175
16 n12 0.01551685175
17 n13 0.01551685175
18 n14 0.01551685175
19 n15 0.01551685175
20 n16 0.01551685175
21 n17 0.01551685175
22 n18 0.01356773223
23 s4:S1 0.0018772431
24 s5:A 0.00239306215
25 s6:A2 0.0015390011
*RES
1 driver:X n1 197.74482
2 n1 n2 197.74482
3 driver:X n3 180.252009
4 n3 s1:B 180.252009
5 n3 n4 143.8720325
6 n4 n5 143.8720325
7 n5 n6 214.984112
8 n6 s2:A1 214.984112
9 driver:X n7 178.477376
10 n7 n8 178.477376
11 n8 s3:A1 54.253066
12 driver:X n9 232.6036825
13 n9 n10 232.6036825
14 n10 n11 232.6036825
15 n11 n12 232.6036825
16 n12 n13 232.6036825
17 n13 n14 232.6036825
18 n14 n15 232.6036825
19 n15 n16 232.6036825
20 n16 n17 232.6036825
21 n17 n18 232.6036825
22 n18 s4:S1 56.281218
23 n18 s5:A 71.745877
24 n18 s6:A2 46.140458
*END
