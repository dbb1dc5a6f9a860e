RC section delay from a fast ramp
* Keep the ramp at or below a thousandth of RC so that the input acts as a step.
vin in 0 pwl(0 0 {ramp} {vdd})
rnet in out {r}
cnet out 0 {c}

.control
set num_threads=1
set rndseed=1
save v(in) v(out)
tran {step} {stop} 0 {step}

* Measure the input to output delay
let delay = -1e99
meas tran delay trig v(in) val={input_level} rise=1 targ v(out) val={output_level} rise=1
echo XD {point} delay $&delay
.endc
.end
