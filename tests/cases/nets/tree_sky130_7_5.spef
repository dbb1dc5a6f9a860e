// Written by xd::net tree -seed 7 -sinks 5 -kit sky130
// excess-delay tcl/spef.tcl; every value comes from the generator
*SPEF "IEEE 1481-1998"
*DESIGN "tree_sky130_7_5"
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

*D_NET n0 0.3004443575
*CONN
*I driver:X O *D sky130_fd_sc_hd__buf_8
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
1 driver:X 0.00621411875
2 n1 0.01792269063
3 n2 0.01151034063
4 n3 0.01304016875
5 n4 0.006520084375
6 n5 0.01343663125
7 n6 0.01795716563
8 n7 0.01014426875
9 n8 0.01877594688
10 n9 0.02027991875
11 s1 0.009870075
12 s2 0.0099431675
13 n10 0.015961925
14 s3 0.01181843562
15 n11 0.008467921875
16 n12 0.00967885625
17 n13 0.01286348437
18 n14 0.0160481125
19 s4 0.01043443625
20 n15 0.0158757375
21 n16 0.01584557187
22 n17 0.01581540625
23 s5 0.01201989312
*RES
1 driver:X n1 64.37809
2 n1 n2 51.69891
3 n2 n3 67.547885
4 n3 n4 67.547885
5 n1 n5 69.601555
6 n5 n6 69.601555
7 n6 n7 52.547165
8 n7 n8 52.547165
9 n8 n9 63.93164
10 n9 s1 63.93164
11 n8 s2 78.03946
12 n6 n10 63.886995
13 n10 s3 63.886995
14 n10 n11 37.59109
15 n11 n12 50.136335
16 n12 n13 50.136335
17 n13 n14 83.12899
18 n14 s4 83.12899
19 n9 n15 82.23609
20 n15 n16 82.23609
21 n16 n17 81.923575
22 n17 s5 81.923575
*END
