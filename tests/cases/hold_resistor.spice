* ----------------------------------------------------------------------------
* hold_resistor.spice  resistor and capacitors that stand in for a held cell
* ----------------------------------------------------------------------------
.subckt hold_resistor A VGND VNB VPB VPWR Y
r1 Y VGND 1k
c1 Y VGND 2f
c2 A Y 3f
.ends
