* ----------------------------------------------------------------------------
* no_width.spice  a transistor without w
* ----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 l=0.15
C0 A VPWR 0.07032f
.ends
