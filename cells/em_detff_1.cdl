* em_detff_1: Q takes D at both edges of CLK
.subckt em_detff_1 CLK D Q VGND VNB VPB VPWR
* CLOCK INVERTER
XI1P CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XI1N CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* LATCH L1, OPEN WHILE CLK IS HIGH
* The header is 0.25 um long, so that its off current cannot lift X1 within the retention time.
XSP1 S1P CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.25
XP1 X1 D S1P VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN1 X1 CLK Y1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XN2 Y1 D S1N VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XSN1 S1N CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XP2 Q1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN3 Q1 X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* LATCH L2, OPEN WHILE CLK IS LOW
XSP2 S2P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.25
XP3 X2 D S2P VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN4 X2 CLKB Y2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XN5 Y2 D S2N VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XSN2 S2N CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15
XP4 Q2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.775 l=0.15
XN6 Q2 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* OUTPUT SELECT, PASSING THE CLOSED LATCH
XP5 Q CLK Q1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN7 Q CLKB Q1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 Q CLKB Q2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN8 Q CLK Q2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
