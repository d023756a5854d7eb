* em_dcvs_xor2_1: X = A ^ B, XN = !X
.subckt em_dcvs_xor2_1 A AN B BN VGND VNB VPB VPWR X XN
XNB NB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNBN NBN BN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNX0 X A NB VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNX1 X AN NBN VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNXN0 XN AN NB VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNXN1 XN A NBN VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XPX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPXN XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
