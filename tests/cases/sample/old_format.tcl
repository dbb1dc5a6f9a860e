# Sample in the cell list format
dict create \
    sg13g2_slow_1p08V_125C all
