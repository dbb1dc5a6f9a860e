# Sample that runs one pass more than the sample within the command limit
llength [lmap i [lrepeat 99955 x] {lsort $i}]
dict create \
    sg13g2_slow_1p08V_125C {
        sg13g2_nand2_1 {
            {A-Y-neg cell_rise} {A-Y-neg rise_transition}
        }
    }
