* ----------------------------------------------------------------------------
* hold_dc.sp  DC current of a held cell output over its voltage
* ----------------------------------------------------------------------------
* $cell holding $output under $state, corner $corner, $count points
$models
.temp $temp

* Cell, from $netlist
* The whole extracted subcircuit, transistors and parasitic capacitors, is
* copied here, so that a copy of this deck holds the devices.
$subcircuit

* Rails and static inputs
$rails
$inputs

* Forced output
vout $output 0 dc 0
$instance

* Sweep
* The current from the cell into its output is i(vout).
.control
set filetype=binary
dc vout $first $last $step
write $raw $written
.endc
.end
