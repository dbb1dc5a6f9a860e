# Sample naming an arc that the small library lacks
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_1 {
            {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}
            {RESET_B-Q-clear-CLK0D0 cell_fall} {RESET_B-Q-clear-CLK0D0 fall_transition}
        }
    }
