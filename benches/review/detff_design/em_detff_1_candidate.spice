* em_detff_1 with its sizes as parameters: sleep-device lengths (lsp, lsn), stage-2 widths
* (wp2, wn3) and the split device (wn1). Every diffusion is 0.29 um long on each side, so the
* junction capacitance and leakage that retention depends on are modelled.
.subckt em_detff_1 CLK D Q VPWR VGND
+ lsp=0.15 lsn=0.15 wsp=0.775 wsn=0.54 wp1=0.775 wn1=0.54 wn2=0.54 wp2=0.55 wn3=0.42 wpm=0.55 wnm=0.42 lst=0.15

* CLOCK INVERTER
XI1P CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad={0.55*0.29} as={0.55*0.29} pd={2*0.55+0.58} ps={2*0.55+0.58}
XI1N CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* LATCH L1, TRANSPARENT WHILE CLK HIGH
XSP1 S1P CLKB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP1 X1 D S1P VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN1 X1 CLK Y1 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN2 Y1 D S1N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN1 S1N CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP2 Q1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN3 Q1 Y1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* LATCH L2, TRANSPARENT WHILE CLK LOW
XSP2 S2P CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP3 X2 D S2P VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN4 X2 CLKB Y2 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN5 Y2 D S2N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN2 S2N CLKB VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP4 Q2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN6 Q2 Y2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* OUTPUT SELECT
XP5 Q CLK Q1 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN7 Q CLKB Q1 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
XP6 Q CLKB Q2 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN8 Q CLK Q2 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
.ends

* STAGE 2 ON X
* N3 and N6 take their gates from X1 and X2, which swing rail to rail.
.subckt em_detff_1_xgate CLK D Q VPWR VGND
+ lsp=0.15 lsn=0.15 wsp=0.775 wsn=0.54 wp1=0.775 wn1=0.54 wn2=0.54 wp2=0.55 wn3=0.42 wpm=0.55 wnm=0.42 lst=0.15

* CLOCK INVERTER
XI1P CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad={0.55*0.29} as={0.55*0.29} pd={2*0.55+0.58} ps={2*0.55+0.58}
XI1N CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* LATCH L1, TRANSPARENT WHILE CLK HIGH
XSP1 S1P CLKB VPWR VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP1 X1 D S1P VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN1 X1 CLK Y1 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN2 Y1 D S1N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN1 S1N CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP2 Q1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN3 Q1 X1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* LATCH L2, TRANSPARENT WHILE CLK LOW
XSP2 S2P CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP3 X2 D S2P VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN4 X2 CLKB Y2 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN5 Y2 D S2N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN2 S2N CLKB VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP4 Q2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN6 Q2 X2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* OUTPUT SELECT
XP5 Q CLK Q1 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN7 Q CLKB Q1 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
XP6 Q CLKB Q2 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN8 Q CLK Q2 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
.ends

* STAGE 2 ON X, HEADER NEXT TO X
* SP1 and SP2 sit between X and the data pfets, so a change of D reaches X only through an off header.
.subckt em_detff_1_inner_header CLK D Q VPWR VGND
+ lsp=0.15 lsn=0.15 wsp=0.775 wsn=0.54 wp1=0.775 wn1=0.54 wn2=0.54 wp2=0.55 wn3=0.42 wpm=0.55 wnm=0.42 lst=0.15

* CLOCK INVERTER
XI1P CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad={0.55*0.29} as={0.55*0.29} pd={2*0.55+0.58} ps={2*0.55+0.58}
XI1N CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* LATCH L1, TRANSPARENT WHILE CLK HIGH
XSP1 X1 CLKB S1P VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP1 S1P D VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN1 X1 CLK Y1 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN2 Y1 D S1N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN1 S1N CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP2 Q1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN3 Q1 X1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* LATCH L2, TRANSPARENT WHILE CLK LOW
XSP2 X2 CLK S2P VPWR sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} ad={wsp*0.29} as={wsp*0.29} pd={2*wsp+0.58} ps={2*wsp+0.58}
XP3 S2P D VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN4 X2 CLKB Y2 VGND sky130_fd_pr__nfet_01v8_lvt w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*wn1+0.58} ps={2*wn1+0.58}
XN5 Y2 D S2N VGND sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*wn2+0.58} ps={2*wn2+0.58}
XSN2 S2N CLKB VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wsn} l={lsn} ad={wsn*0.29} as={wsn*0.29} pd={2*wsn+0.58} ps={2*wsn+0.58}
XP4 Q2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp2} l={lst} ad={wp2*0.29} as={wp2*0.29} pd={2*wp2+0.58} ps={2*wp2+0.58}
XN6 Q2 X2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn3} l={lst} ad={wn3*0.29} as={wn3*0.29} pd={2*wn3+0.58} ps={2*wn3+0.58}

* OUTPUT SELECT
XP5 Q CLK Q1 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN7 Q CLKB Q1 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
XP6 Q CLKB Q2 VPWR sky130_fd_pr__pfet_01v8 w={wpm} l=0.15 ad={wpm*0.29} as={wpm*0.29} pd={2*wpm+0.58} ps={2*wpm+0.58}
XN8 Q CLK Q2 VGND sky130_fd_pr__nfet_01v8_lvt w={wnm} l=0.15 ad={wnm*0.29} as={wnm*0.29} pd={2*wnm+0.58} ps={2*wnm+0.58}
.ends
