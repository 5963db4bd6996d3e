* ----------------------------------------------------------------------------
* nand3.spice  a three-input NAND, its pull-down a stack through m1 and m2
* ----------------------------------------------------------------------------
.subckt nand3 A B C VGND VNB VPB VPWR Y
X0 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 m2 B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 VGND m1 1f
C1 Y m2 2f
C2 m1 B 0
C3 Y A 3f
C4 m2 B 4f
C5 Y VGND 5f
.ends
