* ----------------------------------------------------------------------------
* stage_ac.sp  small-signal currents of one cell stage at bias points
* ----------------------------------------------------------------------------
* $cell stage $number, $input to $output, corner $corner, $points points at $frequency Hz
$models
.temp $temp

* Stage
* The stage as in the DC deck.
$subcircuit

* Rails and forced nodes
* The stage's other inputs, if any, sit at the side levels of the arc.
* Each bias point is set with alter on the DC sources, and each point runs
* twice, once with 1 V AC on the input and once on the output.
$rails
vin in 0 dc 0 ac 0
vout out 0 dc 0 ac 0
$instance

* Runs
* Each run's imaginary currents go into vectors of one plot, which is written
* once at the end, and the run's own plot is destroyed, since ngspice keeps
* every plot and slows as they pile up.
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
