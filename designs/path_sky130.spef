// Written by scripts/write_paths.tcl from the recipe in tcl/path.tcl
// n1: 10.0 um of met1
// n2: 10.0 um of met1
// n3: xd::net ladder -sections 4 -r 2k -c 40f
// n4: 10.0 um of met1
// n5: xd::net tree -seed 12 -sinks 3 -kit sky130
*SPEF "IEEE 1481-1998"
*DESIGN "path_sky130"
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

*D_NET n1 0.00172375
*CONN
*I u1:Q O *D sky130_fd_sc_hd__sdfxtp_1
*I u2:D1 I *D sky130_fd_sc_hd__a2111oi_1
*CAP
1 u1:Q 0.000861875
2 u2:D1 0.000861875
*RES
1 u1:Q u2:D1 8.929
*END

*D_NET n2 0.00172375
*CONN
*I u2:Y O *D sky130_fd_sc_hd__a2111oi_1
*I u3:A0 I *D sky130_fd_sc_hd__mux2i_2
*CAP
1 u2:Y 0.000861875
2 u3:A0 0.000861875
*RES
1 u2:Y u3:A0 8.929
*END

*D_NET n3 0.04
*CONN
*I u3:Y O *D sky130_fd_sc_hd__mux2i_2
*I u4:A I *D sky130_fd_sc_hd__fa_1
*CAP
1 n3:1 0.01
2 n3:2 0.01
3 n3:3 0.01
4 u4:A 0.01
*RES
1 u3:Y n3:1 500
2 n3:1 n3:2 500
3 n3:2 n3:3 500
4 n3:3 u4:A 500
*END

*D_NET n4 0.00172375
*CONN
*I u4:COUT O *D sky130_fd_sc_hd__fa_1
*I u5:A I *D sky130_fd_sc_hd__buf_8
*CAP
1 u4:COUT 0.000861875
2 u5:A 0.000861875
*RES
1 u4:COUT u5:A 8.929
*END

*D_NET n5 0.167789825
*CONN
*I u5:X O *D sky130_fd_sc_hd__buf_8
*I l1:B1 I *D sky130_fd_sc_hd__a2111oi_1
*I l2:D1 I *D sky130_fd_sc_hd__a2111oi_1
*I u9:D I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 u5:X 0.00276661875
2 n5:1 0.007537096875
3 n5:2 0.02151455469
4 n5:3 0.004770478125
5 l1:B1 0.00407666875
6 n5:5 0.01579385938
7 n5:6 0.01579385938
8 n5:7 0.01579385938
9 n5:8 0.01579385938
10 n5:9 0.01579385938
11 n5:10 0.01579385938
12 n5:11 0.01579385938
13 n5:12 0.01223216094
14 l2:D1 0.00252529375
15 u9:D 0.0018099375
*RES
1 u5:X n5:1 28.66209
2 n5:1 n5:2 49.422015
3 n5:2 n5:3 49.422015
4 n5:2 l1:B1 42.23417
5 n5:2 n5:5 81.8119625
6 n5:5 n5:6 81.8119625
7 n5:6 n5:7 81.8119625
8 n5:7 n5:8 81.8119625
9 n5:8 n5:9 81.8119625
10 n5:9 n5:10 81.8119625
11 n5:10 n5:11 81.8119625
12 n5:11 n5:12 81.8119625
13 n5:12 l2:D1 26.16197
14 n5:12 u9:D 18.7509
*END
