# Wire-study net set
# A tree is a seed of the tree generator and its sink count: a small tree
# has 3 to 8 sinks and a large one 15 to 120, each with seeds of its own.
# The held-out lists only grow, and a held-out tree that missed stays in
# them.

# Input slews by position in index_1 of the kit driver's cell_rise table
set slew_positions {0 2 4 6}

# Ladders of 1 to 8 sections over 1000 um of the kit's routing layer
set ladder_sections {1 2 3 4 5 6 7 8}
set ladder_um 1000

# Trees that choose the refitted c2 and the model
set training {
    sky130 {{1 3} {2 4} {3 5} {4 6} {5 7} {6 8} {7 3} {8 4} {9 5} {10 6} {11 7} {12 8}
        {4001 15} {4002 24} {4003 40} {4004 60} {4005 90} {4006 120}}
    sg13g2 {{21 3} {22 4} {23 5} {24 6} {25 7} {26 8} {27 3} {28 4} {29 5} {30 6} {31 7} {32 8}
        {4021 15} {4022 24} {4023 40} {4024 60} {4025 90} {4026 120}}
}

# Trees that only the held-out gate sees
set held_out {
    sky130 {{101 3} {102 4} {103 5} {104 6} {105 7} {106 8} {107 3} {108 4} {109 5} {110 6} {111 7} {112 8}
        {4101 16} {4102 30} {4103 50} {4104 75} {4105 100} {4106 120}}
    sg13g2 {{121 3} {122 4} {123 5} {124 6} {125 7} {126 8} {127 3} {128 4} {129 5} {130 6} {131 7} {132 8}
        {4121 16} {4122 30} {4123 50} {4124 75} {4125 100} {4126 120}}
}

# Training nets that CI runs in both classes, by net name
# Each kit has its 4-section ladder, a tree and a shielded tree, those of
# fewest driven-run steps, because a sink close to the root makes a driven
# run of millions of transistor steps.
set ci_sample {
    sky130 {sky130_ladder4 tree_sky130_7_3 tree_sky130_9_5}
    sg13g2 {sg13g2_ladder4 tree_sg13g2_30_6 tree_sg13g2_25_7}
}
