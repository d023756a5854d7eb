em_dcvs_xor2_1 with A and B rising together at sf, -40 C, complements from em_inv_1, 0.5 fF on X and XN
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.include build/extracted/em_dcvs_xor2_1.spice
.include build/extracted/em_dcvs_mux2_1.spice
.include build/extracted/em_inv_1.spice

* SUPPLIES
Vpwr vpwr 0 1.6
Vgnd vgnd 0 0

* INPUTS
Va a 0 pwl(0.0000n 0.0000 2.0000n 0.0000 2.1000n 1.6000 12.0000n 1.6000 12.1000n 0.0000 22.0000n 0.0000 22.1000n 1.6000 32.0000n 1.6000 32.1000n 0.0000)
Cwa a 0 2.0f
Xinva a vgnd vgnd vpwr vpwr an em_inv_1
Cwan an 0 2.0f
Vb b 0 pwl(0.0000n 0.0000 2.0000n 0.0000 2.1000n 1.6000 12.0000n 1.6000 12.1000n 0.0000 17.0000n 0.0000 17.1000n 1.6000 22.0000n 1.6000 22.1000n 0.0000 32.0000n 0.0000 32.1000n 1.6000)
Cwb b 0 2.0f
Xinvb b vgnd vgnd vpwr vpwr bn em_inv_1
Cwbn bn 0 2.0f

* DEVICE UNDER TEST
Xdut a an b bn vgnd vgnd vpwr vpwr x xn em_dcvs_xor2_1

* LOADS
Xloadx x vgnd vgnd vpwr vpwr fanx em_inv_1
Xloadxn xn vgnd vgnd vpwr vpwr fanxn em_inv_1
Cx x 0 0.5f
Cxn xn 0 0.5f

.control
set num_threads=1
tran 2.0p 42n 0 2.0p
* XN stays high while both inputs rise at 2 ns; its dip is the hazard
meas tran xn_least min v(xn) from=2n to=4n
meas tran x_least min v(x) from=2n to=4n
.endc
.end
