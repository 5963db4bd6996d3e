* ----------------------------------------------------------------------------
* pin_capacitance.sp  library driver into pins and plain capacitors
* ----------------------------------------------------------------------------
* $driver drives each load through its own copy, corner $corner
$models
$includes
.temp $temp
.param vdd=$vdd

* Supplies
$supplies

* Driver input
* The ramp is written as straight segments whose corners are breakpoints, as
* in the delay sweep, and one source feeds every copy of the driver. Each
* later run sets its own ramp with alter.
vin drive 0 pwl($ramp)

* Loads
$loads

.control
set filetype=binary
$runs
.endc
.end
