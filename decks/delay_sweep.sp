* ----------------------------------------------------------------------------
* delay_sweep.sp  delay and slew of one arc over slew and load
* ----------------------------------------------------------------------------
* $cell, input $pin to output $output, corner $corner
$models
.include "$netlist"
.temp $temp
.param vdd=$vdd

* Supplies and side inputs
$sources

* Switching input, load and cell
* The ramp is written as $segments equal straight segments. Each corner is a
* breakpoint at which ngspice shortens its step, so the ramp is resolved
* without holding the step short over the whole run. The first run's ramp
* and load are written here, and each later run sets its own with alter.
vin $pin 0 pwl($ramp)
cload $output 0 $load
$instance

* Output state
$output_state

.control
set filetype=binary
$runs
.endc
.end
