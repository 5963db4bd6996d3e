* ----------------------------------------------------------------------------
* chain.spice  three inverters from A through n1 and n2 to Y
* ----------------------------------------------------------------------------
.subckt inverter_chain A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR n1 n2 VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VGND n1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 VPWR n2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A n1 0.1f
C1 n2 n1 0.2f
C2 Y n2 0.3f
C3 A VPWR 0.4f
C4 VGND Y 0.5f
C5 A Y 0.6f
C6 n1 Y 0.7f
C7 VPB VNB 0.8f
.ends
