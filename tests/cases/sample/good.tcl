# Sample of the small library's tables
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_1 {
            {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}
            {RESET_B-Q-clear-CLK0D1 cell_fall} {RESET_B-Q-clear-CLK0D1 fall_transition}
        }
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition} {B-Y-neg fall_transition} {B-Y-neg cell_fall}
        }
    } \
    sky130_tt_025C_1v80 {
        sky130_fd_sc_hd__nand2_1 {
            {A-Y-neg cell_fall} {A-Y-neg fall_transition}
        }
    }
