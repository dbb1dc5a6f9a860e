# Sample at a kit that is not on this machine
dict create \
    nokit_tt_025C_1v80 {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
    }
