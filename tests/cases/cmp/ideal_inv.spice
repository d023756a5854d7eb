* Ideal inverters with known delays for the cmp bench's tests. Each delay is a matched lossless
* line, and a resistor between the rails draws a known supply current.

* em_inv_1: Y falls 50 ps after A rises and rises 100 ps after A falls; 1 mA from VPWR.
.subckt em_inv_1 A VGND VNB VPB VPWR Y
Bsend send VGND V = 2 * v(A, VGND)
Rsend send near 50
T50 near VGND far50 VGND Z0=50 TD=50p
Rfar50 far50 VGND 50
Rsend2 send near2 50
T100 near2 VGND far100 VGND Z0=50 TD=100p
Rfar100 far100 VGND 50
BY Y VGND V = v(VPWR, VGND) - max(v(far50, VGND), v(far100, VGND))
Rsupply VPWR VGND 1800
.ends

* The kit's inverter: 100 ps both ways; 0.5 mA from VPWR.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Bsend send VGND V = 2 * v(A, VGND)
Rsend send near 50
T100 near VGND far VGND Z0=50 TD=100p
Rfar far VGND 50
BY Y VGND V = v(VPWR, VGND) - v(far, VGND)
Rsupply VPWR VGND 3600
.ends
