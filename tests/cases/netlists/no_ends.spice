* ----------------------------------------------------------------------------
* no_ends.spice  a subcircuit that never ends
* ----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A VPWR 0.07032f
