# Wire cases of the fourth review
# A tree case is a kit, a seed and sink count of the tree generator, a
# sink, and an input slew in s.

# W1: order 8 misses ngspice by 2.40 times the bound at this sink
set converged_case {sg13g2 306 120 s4 18.6e-12}

# W1: a sink still moving at order 20
set order_limit_case {sg13g2 9 500 s22 1e-12}

# W1: a 60-sink tree, every sink of it
set sixty_sink_case {sg13g2 10 60 {} 18.6e-12}

# W2: a driven run that the sink-m1 rule stepped by 10 fs
set step_case {sky130 3 5 {} 10e-12}
