# Sample whose arc has no sense
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_nand2_1 {
            {A-Y cell_rise}
        }
    }
