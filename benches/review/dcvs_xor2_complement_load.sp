em_dcvs_xor2_1 X rise delay against the load on XN

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

* CELL
.subckt em_dcvs_xor2_1 A AN B BN X XN VPWR VGND
XPX X XN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXN XN X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB NB B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNBN NBN BN VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNXN1 XN A NBN VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNXN2 XN AN NB VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNX1 X A NB VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNX2 X AN NBN VGND sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
.ends

* TESTBENCH
VVPWR VPWR 0 {supply}
VA A 0 0
VAN AN 0 {supply}
* A full-swing ramp of 0.125 ns gives the 0.1 ns input slew between 10 % and 90 %.
VB B 0 pulse(0 {supply} 1n 0.125n 0.125n 10n 20n)
VBN BN 0 pulse({supply} 0 1n 0.125n 0.125n 10n 20n)
XDUT A AN B BN X XN VPWR 0 em_dcvs_xor2_1
CX X 0 5f
CXN XN 0 5f

.control
set num_threads=1
option noinit
let half = supply/2

* XN AT 5 FF
tran 1p 4n
meas tran x_rise_xn5f trig v(b) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran xn_fall_xn5f trig v(b) val=$&half rise=1 targ v(xn) val=$&half fall=1

* XN AT 60 FF
alter cxn = 60f
tran 1p 4n
meas tran x_rise_xn60f trig v(b) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran xn_fall_xn60f trig v(b) val=$&half rise=1 targ v(xn) val=$&half fall=1

* RESULTS
let x_rise_xn5f_ps = tran1.x_rise_xn5f * 1e12
let xn_fall_xn5f_ps = tran1.xn_fall_xn5f * 1e12
let x_rise_xn60f_ps = x_rise_xn60f * 1e12
let xn_fall_xn60f_ps = xn_fall_xn60f * 1e12
let x_rise_added_ps = x_rise_xn60f_ps - x_rise_xn5f_ps
let x_rise_ratio = x_rise_xn60f_ps / x_rise_xn5f_ps

echo "supply = $&supply"
echo "x_rise_xn5f_ps = $&x_rise_xn5f_ps"
echo "x_rise_xn60f_ps = $&x_rise_xn60f_ps"
echo "x_rise_added_ps = $&x_rise_added_ps"
echo "x_rise_ratio = $&x_rise_ratio"
echo "xn_fall_xn5f_ps = $&xn_fall_xn5f_ps"
echo "xn_fall_xn60f_ps = $&xn_fall_xn60f_ps"
quit
.endc
.end
