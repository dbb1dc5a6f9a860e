Two points, one never triggered
vin in 0 pwl(0 0 1p 1)
rnet in out 1k
cnet out 0 1p

.control
set num_threads=1
set rndseed=1
save v(in) v(out)
tran 1p 5n 0 1p

* Measure a reachable point
let delay = -1e99
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo XD reached delay $&delay

* Trigger at 2 V on the 1 V input so that this measure fails
let never = -1e99
meas tran never trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1
echo XD unreached delay $&never
.endc
.end
