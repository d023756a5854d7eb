* em_tap_1: ties the n-well to VPWR and the substrate to VGND
.subckt em_tap_1 VGND VPWR
.ends
