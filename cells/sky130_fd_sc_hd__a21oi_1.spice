* Y = !((A1 & A2) | B1)
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
* pull-up: A1 and A2 in parallel, then B1 in series
XP1 pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 VPWR A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down: A1 over A2 in series, B1 alone
XN1 Y A1 nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 nmid A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
