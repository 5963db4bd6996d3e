* ----------------------------------------------------------------------------
* holding.sp  a held victim on a line set, cell or holder
* ----------------------------------------------------------------------------
* $cell held at $state as $kind, $what, corner $corner
$models
$includes
.temp $temp
.param vdd=$vdd

* Supplies and held inputs
$sources

* Victim and its load
$victim
$circuit

.control
set filetype=binary
$runs
.endc
.end
