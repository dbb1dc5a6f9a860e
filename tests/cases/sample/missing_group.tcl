# Sample naming a table group that the clear arc lacks
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_1 {
            {RESET_B-Q-clear-CLK0D1 cell_fall} {RESET_B-Q-clear-CLK0D1 fall_transition}
            {RESET_B-Q-clear-CLK0D1 cell_rise} {RESET_B-Q-clear-CLK0D1 rise_transition}
        }
    }
