em_dcvs_xor2_1 X rise and fall from A at ss, 100 C, X at 10 fF and XN at 0.5 fF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include build/extracted/em_dcvs_xor2_1.spice
.include build/extracted/em_dcvs_mux2_1.spice
.include build/extracted/em_inv_1.spice

* SUPPLIES
Vpwr vpwr 0 1.6
Vgnd vgnd 0 0

* INPUTS
Va a 0 pwl(0.0000n 1.6000 2.0000n 1.6000 2.1000n 0.0000 14.0000n 0.0000 14.1000n 1.6000)
Cwa a 0 2.0f
Van an 0 pwl(0.0000n 0.0000 2.0000n 0.0000 2.1000n 1.6000 14.0000n 1.6000 14.1000n 0.0000)
Cwan an 0 2.0f
Vb b 0 pwl(0.0000n 1.6000)
Cwb b 0 2.0f
Vbn bn 0 pwl(0.0000n 0.0000)
Cwbn bn 0 2.0f

* DEVICE UNDER TEST
Xdut a an b bn vgnd vgnd vpwr vpwr x xn em_dcvs_xor2_1

* LOADS
Cx x 0 10f
Cxn xn 0 0.5f

.control
set num_threads=1
tran 2.0p 26n 0 2.0p
meas tran x_rise_delay trig v(a) val=0.8 fall=1 targ v(x) val=0.8 rise=1
meas tran x_rise_slew trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
meas tran x_fall_delay trig v(a) val=0.8 rise=1 targ v(x) val=0.8 fall=1
meas tran x_fall_slew trig v(x) val=1.28 fall=1 targ v(x) val=0.32 fall=1
* THE PFETS' SOURCES WITHOUT THEIR EXTRACTED DIFFUSION RESISTANCE
* Rw4 and Rw5 are the 1302.85 Ohm branches that Magic's extraction of em_dcvs_xor2_1 names.
alter @r.xdut.rw4[resistance] = 1
alter @r.xdut.rw5[resistance] = 1
tran 2.0p 26n 0 2.0p
meas tran x_rise_delay_short trig v(a) val=0.8 fall=1 targ v(x) val=0.8 rise=1
.endc
.end
