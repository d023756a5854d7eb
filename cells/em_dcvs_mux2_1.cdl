* em_dcvs_mux2_1: X = S ? A1 : A0, XN = !X
.subckt em_dcvs_mux2_1 A0 A0N A1 A1N S SN VGND VNB VPB VPWR X XN
XNS NS S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNSN NSN SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNX0 X A1N NS VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNX1 X A0N NSN VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNXN0 XN A1 NS VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XNXN1 XN A0 NSN VNB sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15
XPX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPXN XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
