* excess-delay arcs: {cell} at {corner}
{model_header}
.include cell.sp
.temp {temperature}
.option noinit{options}

* supplies
vsupply vdd 0 {vdd}

* inputs, each altered per point to a ramp or a side level
{sources}

* cell and loads
xdut {ports} {cell}
{loads}

.control
set num_threads=1
set rndseed=1
save {probes}
{points}
.endc
.end
