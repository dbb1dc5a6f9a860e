# Sample naming one cell twice
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
        sg13g2_nand2_1 {
            {B-Y-neg cell_rise} {B-Y-neg rise_transition}
        }
    }
