* ----------------------------------------------------------------------------
* reconvergent.spice  a multiplexer whose select S reaches Y directly and through SN
* ----------------------------------------------------------------------------
.subckt reconvergent A0 A1 S VGND VNB VPB VPWR Y
X0 SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 p0 SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 p1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 n0 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X8 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 n1 SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
