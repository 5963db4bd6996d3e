* ----------------------------------------------------------------------------
* playback.sp  a cell or its driver model under a straight ramp
* ----------------------------------------------------------------------------
* $cell as $kind, input $pin to output $output, corner $corner, $load_name
$models
$includes
.temp $temp
.param vdd=$vdd

* Supplies
$sources

* Switching input and cell
* The ramp is written as $segments equal straight segments, as in the Liberty
* sweeps. Each corner is a breakpoint at which ngspice shortens its step. The
* first run's ramp and load are written here, and each later run sets its
* own with alter.
vin $pin 0 pwl($ramp)
$instance

* Load
$load

.control
set filetype=binary
$runs
.endc
.end
