* X = A, three-finger inverter driving an eight-finger one
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
* first stage pull-down
XN1 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A A_B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* first stage pull-up
XP1 A_B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 VPWR A A_B VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 A_B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output stage pull-down
XN4 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 VGND A_B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 VGND A_B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN9 VGND A_B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN10 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN11 VGND A_B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output stage pull-up
XP4 X A_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 VPWR A_B X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 X A_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 VPWR A_B X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8 X A_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP9 VPWR A_B X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP10 X A_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP11 VPWR A_B X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
