* Y = !(A | B), two fingers an input
.subckt sky130_fd_sc_hd__nor2_2 A B VGND VNB VPB VPWR Y
* pull-up: A at VPWR, then B at Y
XP1 pmid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 VPWR A pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 pmid B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* pull-down: A and B in parallel
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
