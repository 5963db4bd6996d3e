* ----------------------------------------------------------------------------
* admittance_unseen.sp  port admittance of one subcircuit at unseen frequencies
* ----------------------------------------------------------------------------
* $net, $count ports, one AC run a column and frequency, $points frequencies
$subcircuit

* Network under test
$instance

* Port sources
* Every port is held at 0 V by its own source, and the column's source
* alone carries 1 V AC. The current into the network at a port is -i(source).
$sources

* Runs
* Each run is one point at its exact frequency, written to a raw file of its
* own. The plot is destroyed once written, since ngspice keeps every plot.
.control
set filetype=binary
$columns
.endc
.end
