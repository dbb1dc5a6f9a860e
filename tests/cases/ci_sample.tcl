# CI sample of the characterisation
# CI characterises the two signed-off corners whole. At the lowest sky130
# corner, which stands outside the sign-off, it characterises only the cell
# whose arc the playback sample runs; make characterises every cell there.
dict create \
    sky130_tt_025C_1v80 all \
    sg13g2_slow_1p08V_125C all \
    sky130_ss_n40C_1v28 {sky130_fd_sc_hd__a2111oi_1}
