* ----------------------------------------------------------------------------
* delay_sweep.sp  delay and slew of one arc over slew and load
* ----------------------------------------------------------------------------
* $cell, input $pin to output $output, corner $corner
.lib "$models" $process
.include "$netlist"
.temp $temp
.param vdd=$vdd ramp=1e-11 load=1e-15 start=0 finish=$vdd

* Supplies and side inputs
$sources

* Switching input, load and cell
* The ramp is written as $segments equal straight segments. Each corner is a
* breakpoint at which ngspice shortens its step, so the ramp is resolved
* without holding the step short over the whole run.
vin $pin 0 pwl(0 {start} $delay {start} $corners)
cload $output 0 {load}
$instance

* Output state
$output_state

.control
set filetype=binary
$runs
.endc
.end
