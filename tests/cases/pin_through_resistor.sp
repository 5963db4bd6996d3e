* ----------------------------------------------------------------------------
* pin_through_resistor.sp  input pin charged through a resistor
* ----------------------------------------------------------------------------
* $cell, input $pin, a step through $resistance ohm
.lib "$models" $process
.include "$netlist"
.temp $temp
.param vdd=$vdd

* Supplies and side inputs
$sources

* Step, resistor, output loads and cell
vstep drive 0 pwl(0 $start 10p $start 11p $finish)
rdrive drive $pin $resistance
$loads
$instance

.control
set filetype=binary
tran $step $stop 0 $step
write pin.raw v($pin)
.endc
.end
