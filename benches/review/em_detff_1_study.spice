.subckt em_detff_1 CLK D Q VPWR VGND
* Diffusion areas assume 0.29 um of source and drain on each device, so the
* junction capacitance and leakage that retention depends on are modelled.

* CLOCK INVERTER
XI1P CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XI1N CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH L1, TRANSPARENT WHILE CLK HIGH
XSP1 S1P CLKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.775 l=0.15 ad=0.2248 as=0.2248 pd=2.13 ps=2.13
XP1 X1 D S1P VPWR sky130_fd_pr__pfet_01v8 w=0.775 l=0.15 ad=0.2248 as=0.2248 pd=2.13 ps=2.13
XN1 X1 CLK Y1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XN2 Y1 D S1N VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XSN1 S1N CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XP2 Q1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN3 Q1 Y1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH L2, TRANSPARENT WHILE CLK LOW
XSP2 S2P CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.775 l=0.15 ad=0.2248 as=0.2248 pd=2.13 ps=2.13
XP3 X2 D S2P VPWR sky130_fd_pr__pfet_01v8 w=0.775 l=0.15 ad=0.2248 as=0.2248 pd=2.13 ps=2.13
XN4 X2 CLKB Y2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XN5 Y2 D S2N VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XSN2 S2N CLKB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XP4 Q2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN6 Q2 Y2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT SELECT
XP5 Q CLK Q1 VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN7 Q CLKB Q1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 Q CLKB Q2 VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN8 Q CLK Q2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
