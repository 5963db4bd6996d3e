* ----------------------------------------------------------------------------
* cycle.spice  an inverter from A to Y beside a ring of three inverters
* ----------------------------------------------------------------------------
.subckt cycle A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 r2 r1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 r2 r1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 r3 r2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 r3 r2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 r1 r3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 r1 r3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
