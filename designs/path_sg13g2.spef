// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl
// n1: 10.0 um of Metal2
// n2: 10.0 um of Metal2
// n3: xd::net ladder -sections 4 -r 2k -c 40f
// n4: 10.0 um of Metal2
// n5: xd::net tree -seed 12 -sinks 3 -kit sg13g2
*SPEF "IEEE 1481-1998"
*DESIGN "path_sg13g2"
*DATE "not recorded"
*VENDOR "excess-delay"
*PROGRAM "xd::correlate"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.00169121
*CONN
*I u1:Q O *D sg13g2_dfrbp_1
*I u2:A1 I *D sg13g2_a221oi_1
*CAP
1 u1:Q 0.000845605
2 u2:A1 0.000845605
*RES
1 u1:Q u2:A1 25.3519
*END

*D_NET n2 0.00169121
*CONN
*I u2:Y O *D sg13g2_a221oi_1
*I u3:A0 I *D sg13g2_mux4_1
*CAP
1 u2:Y 0.000845605
2 u3:A0 0.000845605
*RES
1 u2:Y u3:A0 25.3519
*END

*D_NET n3 0.04
*CONN
*I u3:X O *D sg13g2_mux4_1
*I u4:A I *D sg13g2_nor3_2
*CAP
1 n3:1 0.01
2 n3:2 0.01
3 n3:3 0.01
4 u4:A 0.01
*RES
1 u3:X n3:1 500
2 n3:1 n3:2 500
3 n3:2 n3:3 500
4 n3:3 u4:A 500
*END

*D_NET n4 0.00169121
*CONN
*I u4:Y O *D sg13g2_nor3_2
*I u5:A I *D sg13g2_buf_8
*CAP
1 u4:Y 0.000845605
2 u5:A 0.000845605
*RES
1 u4:Y u5:A 25.3519
*END

*D_NET n5 0.1646223814
*CONN
*I u5:X O *D sg13g2_buf_8
*I l1:B2 I *D sg13g2_a221oi_1
*I l2:A1 I *D sg13g2_mux4_1
*I u9:D I *D sg13g2_dfrbp_1
*CAP
1 u5:X 0.00271439205
2 n5:1 0.007394815725
3 n5:2 0.02110841481
4 n5:3 0.004680423675
5 l1:B2 0.00399971165
6 n5:5 0.01549571162
7 n5:6 0.01549571162
8 n5:7 0.01549571162
9 n5:8 0.01549571162
10 n5:9 0.01549571162
11 n5:10 0.01549571162
12 n5:11 0.01549571162
13 n5:12 0.01200124896
14 l2:A1 0.00247762265
15 u9:D 0.0017757705
*RES
1 u5:X n5:1 81.379599
2 n5:1 n5:2 140.3227665
3 n5:2 n5:3 140.3227665
4 n5:2 l1:B2 119.914487
5 n5:2 n5:5 232.2867838
6 n5:5 n5:6 232.2867838
7 n5:6 n5:7 232.2867838
8 n5:7 n5:8 232.2867838
9 n5:8 n5:9 232.2867838
10 n5:9 n5:10 232.2867838
11 n5:10 n5:11 232.2867838
12 n5:11 n5:12 232.2867838
13 n5:12 l2:A1 74.281067
14 n5:12 u9:D 53.23899
*END
