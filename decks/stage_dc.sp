* ----------------------------------------------------------------------------
* stage_dc.sp  DC current of one cell stage over input and output
* ----------------------------------------------------------------------------
* $cell stage $number, $input to $output, corner $corner, $count by $count points
$models
.temp $temp

* Stage
* The stage's transistors and the capacitors on its inner nodes, which the
* playback has no node for. Its other parasitic capacitors are linear, and the
* cell's playback adds them beside the tables.
$subcircuit

* Rails and forced nodes
* The stage's other inputs, if any, sit at the side levels of the arc.
$rails
vin in 0 dc 0
vout out 0 dc 0
$instance

* Sweep
* The output voltage is the inner sweep, so the points run a row of the table
* at a time. The current from the stage into its output is i(vout).
.control
set filetype=binary
dc vout $first $last $step vin $first $last $step
write $raw v(in) v(out) i(vout)
.endc
.end
