* inv_4 whose n devices name a model the kit does not have
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v9 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v9 w=0.65 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v9 w=0.65 l=0.15
XN4 VGND A Y VNB sky130_fd_pr__nfet_01v9 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
