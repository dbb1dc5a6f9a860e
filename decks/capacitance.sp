* excess-delay pin capacitance: {cell} {related_pin} at {corner}
{model_header}
.include cell.sp
.temp {temperature}
.option noinit

* supplies
vsupply vdd 0 {vdd}
{side_inputs}
* stimulus and load
vin {related_pin} 0 pulse(0 {vdd} 0 1p 1p 1 2)
xdut {ports} {cell}
cload {output_pin} 0 {load}

.control
set num_threads=1
set rndseed=1
save v({related_pin}) v({output_pin}) i(vin)
{points}
.endc
.end
