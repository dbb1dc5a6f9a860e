RC net {net} driven by a ramp
* The ramp spans the input's full swing. A ramp of a thousandth of the
* smallest first moment acts as a step.
vin n0 0 pwl(0 0 {ramp} {vdd})
{network}

.control
set num_threads=1
set rndseed=1
save {probes}
tran {step} {stop} 0 {step}

* Measure at the probed nodes
{measures}
.endc
.end
