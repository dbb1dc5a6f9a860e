# CI sample of the characterisation
dict create \
    sky130_tt_025C_1v80 {
        sky130_fd_sc_hd__a2111oi_1 {{D1-Y-neg cell_rise} {D1-Y-neg rise_transition}}
        sky130_fd_sc_hd__mux2i_2 {{A0-Y-neg cell_rise} {A0-Y-neg rise_transition}}
        sky130_fd_sc_hd__fa_1 {{A-COUT-pos cell_rise} {A-COUT-pos rise_transition}}
        sky130_fd_sc_hd__buf_8 {{A-X-pos cell_rise} {A-X-pos rise_transition}}
        sky130_fd_sc_hd__sdfxtp_1 {{CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}}
        sky130_fd_sc_hd__inv_1 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}
        sky130_fd_sc_hd__nand2_1 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}
        sky130_fd_sc_hd__dfxtp_1 {{CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}}
    } \
    sg13g2_slow_1p08V_125C {
        sg13g2_a221oi_1 {{A1-Y-neg cell_fall} {A1-Y-neg fall_transition}}
        sg13g2_mux4_1 {{A0-X-pos cell_rise} {A0-X-pos rise_transition}}
        sg13g2_nor3_2 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}
        sg13g2_buf_8 {{A-X-pos cell_rise} {A-X-pos rise_transition}}
        sg13g2_dfrbp_1 {{CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}}
        sg13g2_inv_1 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}
        sg13g2_nand2_1 {{A-Y-neg cell_rise} {A-Y-neg rise_transition}}
    } \
    sky130_ss_n40C_1v28 {
        sky130_fd_sc_hd__a2111oi_1 {{D1-Y-neg cell_rise} {D1-Y-neg rise_transition}}
    }
