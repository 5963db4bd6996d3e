* ----------------------------------------------------------------------------
* fed_stage.spice  a NAND of B and of A inverted to n1
* ----------------------------------------------------------------------------
.subckt fed_stage A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y n1 m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
