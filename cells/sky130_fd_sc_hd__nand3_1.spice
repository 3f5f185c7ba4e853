* Y = !(A & B & C)
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
* pull-up: A, B and C in parallel
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down: A at Y, then B, then C at VGND
XN1 Y A nab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 nab B nbc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 nbc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
