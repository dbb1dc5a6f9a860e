# Sample whose when suffix gives no level
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_dfrbp_1 {
            {RESET_B-Q-clear-CLKD cell_fall}
        }
    }
