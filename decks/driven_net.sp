* excess-delay driven net: {net} driven by {cell} at {corner}
{model_header}
.include cell.sp
.temp {temperature}
.option noinit

* The driver's transistors are integrated ten times tighter than the
* default, which moved the driver pin's crossing by up to 0.15 ps
.option reltol=1e-4

* supply
vsupply vdd 0 {vdd}

* input ramp over the full swing
vin in 0 pwl({ramp})

* driver with its output on the root n0, and the RC network
xdriver {ports} {cell}
{network}

.control
set num_threads=1
set rndseed=1
save {probes}
tran {step} {stop} 0 {step}

* measure the driver pin and every node
{measures}
.endc
.end
