* ----------------------------------------------------------------------------
* capacitor_stage.spice  a stage of plain capacitors for the AC deck
* ----------------------------------------------------------------------------
.subckt capacitor_stage A VGND VNB VPB VPWR Y
C0 A Y 3f
C1 Y VGND 5f
C2 A VPWR 2f
C3 Y VPB 1.5f
.ends
