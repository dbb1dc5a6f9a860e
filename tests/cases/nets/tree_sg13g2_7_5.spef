// Written by xd::net tree -seed 7 -sinks 5 -kit sg13g2
// excess-delay tcl/spef.tcl; every value comes from the generator
*SPEF "IEEE 1481-1998"
*DESIGN "tree_sg13g2_7_5"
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

*D_NET n0 0.3010411149
*CONN
*I driver:X O *D sg13g2_buf_8
*P n1 O
*P n2 O
*P n3 O
*P n4 O
*P n5 O
*P n6 O
*P n7 O
*P n8 O
*P n9 O
*P s1 O
*P s2 O
*P n10 O
*P s3 O
*P n11 O
*P n12 O
*P n13 O
*P n14 O
*P s4 O
*P n15 O
*P n16 O
*P n17 O
*P s5 O
*CAP
1 driver:X 0.00609681205
2 n1 0.01758435598
3 n2 0.01129305478
4 n3 0.01279400365
5 n4 0.006397001825
6 n5 0.01318298195
7 n6 0.01761818017
8 n7 0.00995277085
9 n8 0.01842150493
10 n9 0.01989708565
11 s1 0.0121427918
12 s2 0.0135128077
13 n10 0.0156606046
14 s3 0.008987433775
15 n11 0.008308069125
16 n12 0.00949614415
17 n13 0.01262065463
18 n14 0.0157451651
19 s4 0.01399480255
20 n15 0.0155760441
21 n16 0.01554644792
22 n17 0.01551685175
23 s5 0.01069554587
*RES
1 driver:X n1 182.787199
2 n1 n2 146.787501
3 n2 n3 191.7871235
4 n3 n4 191.7871235
5 n1 n5 197.6180605
6 n5 n6 197.6180605
7 n6 n7 149.1959315
8 n7 n8 149.1959315
9 n8 n9 181.519604
10 n9 s1 181.519604
11 n8 s2 221.575606
12 n6 n10 181.3928445
13 n10 s3 181.3928445
14 n10 n11 106.731499
15 n11 n12 142.3509185
16 n12 n13 142.3509185
17 n13 n14 236.026189
18 n14 s4 236.026189
19 n9 n15 233.490999
20 n15 n16 233.490999
21 n16 n17 232.6036825
22 n17 s5 232.6036825
*END
