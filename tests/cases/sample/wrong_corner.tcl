# Sample at a corner that the kit does not list
dict create \
    sg13g2_nocorner {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
    }
