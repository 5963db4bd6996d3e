* ----------------------------------------------------------------------------
* rc_cell.spice  resistor and capacitor stand-ins for a cell
* ----------------------------------------------------------------------------
.subckt rc_cell A VGND VNB VPB VPWR Y
r1 A Y 10k
.ends

.subckt cap_cell A VGND VNB VPB VPWR Y
c1 A VGND 5f
r1 Y VGND 1k
.ends
