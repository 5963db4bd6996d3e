* ----------------------------------------------------------------------------
* pin_capacitance.sp  library driver into pins and plain capacitors
* ----------------------------------------------------------------------------
* $driver drives each load through its own copy, corner $corner
.lib "$models" $process
$includes
.temp $temp
.param vdd=$vdd ramp=1e-11 start=0 finish=$vdd

* Supplies
$supplies

* Driver input
* The ramp is written as straight segments whose corners are breakpoints, as
* in the delay sweep, and one source feeds every copy of the driver.
vin drive 0 pwl(0 {start} $delay {start} $corners)

* Loads
$loads

.control
set filetype=binary
$runs
.endc
.end
