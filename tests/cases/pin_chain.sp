* ----------------------------------------------------------------------------
* pin_chain.sp  driver into real pins and into plain capacitors
* ----------------------------------------------------------------------------
* $driver into each pin and into its stated capacitor, each behind its own copy
.lib "$models" $process
$includes
.temp $temp

vvpwr VPWR 0 $vdd
vvpb  VPB  0 $vdd
vvgnd VGND 0 0
vvnb  VNB  0 0
vrise rise 0 pwl(0 0 10p 0 $end $vdd)
vfall fall 0 pwl(0 $vdd 10p $vdd $end 0)

$links

.control
tran $step $stop 0 $step
$measures
.endc
.end
