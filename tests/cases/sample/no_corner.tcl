# Sample whose corner is not named KIT_CORNER
dict create \
    sg13g2 {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
    }
