em_dcvs_xor2_1 X settling into 60 fF at ss, B falling with A high

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

* CELL
* The extracted netlist that `make lib` writes; run from the project's root.
.include build/extracted/em_dcvs_xor2_1.spice

* TESTBENCH
vvpwr vpwr 0 1.6
vvgnd vgnd 0 0
vvpb vpb 0 1.6
vvnb vnb 0 0
va a 0 1.6
van an 0 0
* 0.01 ns of 20-80% slew is a 16.7 ps full-swing ramp
vb b 0 pulse(1.6 0 0.1n 16.7p 16.7p 20n 40n)
vbn bn 0 pulse(0 1.6 0.1n 16.7p 16.7p 20n 40n)
cx x 0 60f
cxn xn 0 0.5f
xdut a an b bn vgnd vnb vpb vpwr x xn em_dcvs_xor2_1

.control
set num_threads=1
tran 2p 12n 0 2p
meas tran within_two_percent when v(x)=1.568 rise=1
let settle_ns = (within_two_percent - 0.1e-9) * 1e9
echo "settle_ns = $&settle_ns"
quit
.endc
.end
