* Ideal dual-rail and single-rail XORs with known delays for the cmp bench's tests. Each delay
* is a matched lossless line, and a resistor between the rails draws a known supply current.

* em_dcvs_xor2_1: X and XN 50 ps after either input; 1 mA from VPWR.
.subckt em_dcvs_xor2_1 A AN B BN VGND VNB VPB VPWR X XN
Bsend send VGND V = 2 * (v(A, VGND) + v(B, VGND) - 2 * v(A, VGND) * v(B, VGND) / v(VPWR, VGND))
Rsend send near 50
T50 near VGND far VGND Z0=50 TD=50p
Rfar far VGND 50
BX X VGND V = v(far, VGND)
BXN XN VGND V = v(VPWR, VGND) - v(far, VGND)
Rsupply VPWR VGND 1800
.ends

* The kit's XOR: X 80 ps after either input; 1 mA from VPWR.
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
Bsend send VGND V = 2 * (v(A, VGND) + v(B, VGND) - 2 * v(A, VGND) * v(B, VGND) / v(VPWR, VGND))
Rsend send near 50
T80 near VGND far VGND Z0=50 TD=80p
Rfar far VGND 50
BX X VGND V = v(far, VGND)
Rsupply VPWR VGND 1800
.ends

* The kit's inverter: 20 ps both ways; 0.5 mA from VPWR.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Bsend send VGND V = 2 * v(A, VGND)
Rsend send near 50
T20 near VGND far VGND Z0=50 TD=20p
Rfar far VGND 50
BY Y VGND V = v(VPWR, VGND) - v(far, VGND)
Rsupply VPWR VGND 3600
.ends
