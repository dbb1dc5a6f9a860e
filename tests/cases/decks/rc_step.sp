RC step for the runner tests
vin in 0 pwl(0 0 1p 1)
rnet in out {r}
cnet out 0 {c}

.control
set num_threads=1
set rndseed=1
save v(in) v(out)
tran 1p 5n 0 1p
let delay = -1e99
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo XD {point} delay $&delay
.endc
.end
