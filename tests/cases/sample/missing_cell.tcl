# Sample naming a listed cell that the small library lacks
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
        sg13g2_inv_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
    }
