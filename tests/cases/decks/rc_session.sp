RC circuit for the session tests
vin in 0 pwl(0 0 1p 1)
rnet in out {r}
cnet out 0 {c}

.control
set num_threads=1
set rndseed=1
save v(in) v(out)
.endc
.end
