* ----------------------------------------------------------------------------
* admittance_sweep.sp  port admittance of one subcircuit, a column a port
* ----------------------------------------------------------------------------
* $net, $count ports, one AC column a port, $points points a decade
$subcircuit

* Network under test
$instance

* Port sources
* Every port is held at 0 V by its own source, and the column's source
* alone carries 1 V AC. The current into the network at a port is -i(source).
$sources

.control
set filetype=binary
$columns
.endc
.end
