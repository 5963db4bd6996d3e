* ----------------------------------------------------------------------------
* reach.sp  a held victim's reach under two aggressors
* ----------------------------------------------------------------------------
* $label, corner $corner, longest step $step
$models
$includes
.temp $temp
.param vdd=$vdd

* Supplies and held inputs
$sources

* Victim, lines and receivers
$victim
$lines
$receivers

* Aggressors
vaggressor aggressor 0 pwl($ramp)
$aggressors
$start
.control
set filetype=binary
tran $step $stop 0 $step
write reach.raw $probes
.endc
.end
