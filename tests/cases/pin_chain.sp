* ----------------------------------------------------------------------------
* pin_chain.sp  driver into a real pin and into a plain capacitor
* ----------------------------------------------------------------------------
* $driver into $cell_name pin $pin and into $capacitance F
.lib "$models" $process
$includes
.temp $temp

vvpwr VPWR 0 $vdd
vvpb  VPB  0 $vdd
vvgnd VGND 0 0
vvnb  VNB  0 0
vin drive 0 pwl(0 $start 10p $start $end $finish)

* Driver into the pin, its cell held by its side inputs
xreal $real_ports $driver
$side
xdut $cell_ports $cell_name

* Driver into the capacitor
xplain $plain_ports $driver
cplain plain 0 $capacitance

.control
tran $step $stop 0 $step
meas tran real trig v(drive) val=$middle $input=1 targ v(pin) val=$middle $output=1
meas tran plain trig v(drive) val=$middle $input=1 targ v(plain) val=$middle $output=1
.endc
.end
