* Y = !(S ? A1 : A0), two tristate inverters
.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XP1 S_B S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up: S and S_B at VPWR, A0 and A1 at Y
XP2 pu0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A0 pu0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 pu1 S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y A1 pu1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down: A0 and A1 at Y, S_B and S at VGND
XN2 Y A0 pd0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 pd0 S_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A1 pd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 pd1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
