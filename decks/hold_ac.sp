* ----------------------------------------------------------------------------
* hold_ac.sp  small-signal output current of a held cell at bias points
* ----------------------------------------------------------------------------
* $cell holding $output under $state, corner $corner, $points points at $frequency Hz
$models
.temp $temp

* Cell, from $netlist
* The whole extracted subcircuit, copied as in the DC deck.
$subcircuit

* Rails and static inputs
* Every source but the output's carries no AC, so the inputs stay grounded
* for small signals.
$rails
$inputs

* Forced output
* Each bias point is set with alter on the output's DC level.
vout $output 0 dc 0 ac 1
$instance

* Runs
* Each run's imaginary current goes into vectors of one plot, which is
* written once at the end, and the run's own plot is destroyed, since
* ngspice keeps every plot and slows as they pile up.
.control
set filetype=binary
setplot new
set store = $$curplot
$vectors
$runs
setplot $$store
write $raw $written
.endc
.end
