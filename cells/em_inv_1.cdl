* em_inv_1: Y = !A
.subckt em_inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
.ends
