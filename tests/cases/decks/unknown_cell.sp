Unknown subcircuit instance
vin in 0 pwl(0 0 1p 1)
xcell in out nosuchcell

.control
set num_threads=1
set rndseed=1
tran 1p 1n
let delay = -1e99
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo XD p1 delay $&delay
.endc
.end
