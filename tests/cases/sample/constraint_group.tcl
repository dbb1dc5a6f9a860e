# Sample naming a setup table
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_1 {
            {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition} {CLK-D-setup_rising rise_constraint}
        }
    }
