# Sample naming a cell of the kit library that the kit descriptor does not list
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_2 {
            {CLK-Q-rising_edge cell_rise} {CLK-Q-rising_edge rise_transition}
        }
    }
