* ----------------------------------------------------------------------------
* inv_2_magic.spice  inv_2 as Magic extracts it
* ----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 A VPWR 0.07032f
C1 VPB A 0.07418f
C2 VPB VPWR 0.05694f
C3 A Y 0.08939f
C4 VPWR Y 0.20921f
C5 VGND Y 0.1547f
C6 A VGND 0.0686f
.ends
