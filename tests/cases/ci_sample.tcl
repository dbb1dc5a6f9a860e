# CI sample of the characterisation
# CI characterises the two signed-off corners whole. The lowest sky130
# corner stands outside the sign-off and is characterised by make alone.
dict create \
    sky130_tt_025C_1v80 all \
    sg13g2_slow_1p08V_125C all
