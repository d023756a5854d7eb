em_dcvs_xor2_1 pull-down of X against the fully-on pfet at fs, 100 C (XN held at 0 V), AN at 1.6, 1.2 and 1.0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 100
.include build/extracted/em_dcvs_xor2_1.spice

* SUPPLIES AND INPUTS
Vpwr vpwr 0 1.6
Va a 0 0
Van an 0 1.6
Vb b 0 0
Vbn bn 0 1.6
Vxn xn 0 0

* DEVICE UNDER TEST
Xdut a an b bn 0 0 vpwr vpwr x xn em_dcvs_xor2_1

.control
set num_threads=1
op
print v(x)
alter Van 1.2
op
print v(x)
alter Van 1.0
op
print v(x)
.endc
.end
