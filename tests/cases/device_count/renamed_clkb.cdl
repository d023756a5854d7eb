* em_detff_1 with CLKB renamed NET9 everywhere: still 12 clocked transistors
.subckt em_detff_1 CLK D Q VGND VNB VPB VPWR
XI1P NET9 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XI1N NET9 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSP1 S1P NET9 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XP1 X1 D S1P VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN1 X1 CLK Y1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XN2 Y1 D S1N VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XSN1 S1N CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XP2 Q1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 Q1 Y1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSP2 S2P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XP3 X2 D S2P VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN4 X2 NET9 Y2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XN5 Y2 D S2N VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XSN2 S2N NET9 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XP4 Q2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN6 Q2 Y2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 Q CLK Q1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN7 Q NET9 Q1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 Q NET9 Q2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN8 Q CLK Q2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
