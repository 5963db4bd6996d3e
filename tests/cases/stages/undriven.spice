* ----------------------------------------------------------------------------
* undriven.spice  the second stage's gates on n1 and on a node that nothing drives
* ----------------------------------------------------------------------------
.subckt undriven A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y n9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
