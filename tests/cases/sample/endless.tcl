# Sample that never finishes
proc again {} {incr ::count; again}
dict create sg13g2_slow_1p08V_125C [again]
