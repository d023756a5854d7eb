em_dcvs_xor2_1 pfet length against delay and leakage

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

* Extracted by `signoff extract signoff/emcasc.toml em_dcvs_xor2_1`.
.include ../../build/extracted/em_dcvs_xor2_1.spice

* TRANSITIONS
* Each copy moves one input pair at edge. The complement ramps the other way over the same
* 0.1/0.6 ns (0.1 ns from 20% to 80%), and X and XN carry 10 fF each.
.param edge=1e-9 ramp={0.1e-9/0.6}
.csparam edge={edge}
.csparam ramp={ramp}
.subckt xor2_transition X XN EXPECT VPWR a_from=0 a_to=0 b_from=0 b_to=0
.param x_to={a_to+b_to-2*a_to*b_to}
VA A 0 pwl(0 {a_from*supply} {edge} {a_from*supply} {edge+ramp} {a_to*supply})
VAN AN 0 pwl(0 {(1-a_from)*supply} {edge} {(1-a_from)*supply} {edge+ramp} {(1-a_to)*supply})
VB B 0 pwl(0 {b_from*supply} {edge} {b_from*supply} {edge+ramp} {b_to*supply})
VBN BN 0 pwl(0 {(1-b_from)*supply} {edge} {(1-b_from)*supply} {edge+ramp} {(1-b_to)*supply})
XDUT A AN B BN 0 0 VPWR VPWR X XN em_dcvs_xor2_1
CX X 0 10f
CXN XN 0 10f
VEXPECT EXPECT 0 {x_to*supply}
.ends

* LEAKAGE
* One copy for each input state, each on its own supply, with VPB on VPWR as a tap puts it.
.subckt xor2_static VPWR a=0 b=0
VA A 0 {a*supply}
VAN AN 0 {(1-a)*supply}
VB B 0 {b*supply}
VBN BN 0 {(1-b)*supply}
XDUT A AN B BN 0 0 VPWR VPWR X XN em_dcvs_xor2_1
.ends

* TESTBENCH
VVPWR VPWR 0 {supply}

* A moving, B low and high
XT1 X1 XN1 E1 VPWR xor2_transition a_from=0 a_to=1 b_from=0 b_to=0
XT2 X2 XN2 E2 VPWR xor2_transition a_from=1 a_to=0 b_from=0 b_to=0
XT3 X3 XN3 E3 VPWR xor2_transition a_from=0 a_to=1 b_from=1 b_to=1
XT4 X4 XN4 E4 VPWR xor2_transition a_from=1 a_to=0 b_from=1 b_to=1
* B moving, A low and high
XT5 X5 XN5 E5 VPWR xor2_transition a_from=0 a_to=0 b_from=0 b_to=1
XT6 X6 XN6 E6 VPWR xor2_transition a_from=0 a_to=0 b_from=1 b_to=0
XT7 X7 XN7 E7 VPWR xor2_transition a_from=1 a_to=1 b_from=0 b_to=1
XT8 X8 XN8 E8 VPWR xor2_transition a_from=1 a_to=1 b_from=1 b_to=0

* A and B low, A high, B high, both high
VS1 S1 0 {supply}
XS1 S1 xor2_static a=0 b=0
VS2 S2 0 {supply}
XS2 S2 xor2_static a=1 b=0
VS3 S3 0 {supply}
XS3 S3 xor2_static a=0 b=1
VS4 S4 0 {supply}
XS4 S4 xor2_static a=1 b=1

.control
set num_threads=1
let half = supply / 2
let start = edge + ramp / 2
let tstop = 4e-9
let failed = 0

* LEAKAGE
op
foreach k 1 2 3 4
  let leak = -i(vs$k) * supply * 1e12
  echo "leak_pw_$k = $&leak"
end

* TRANSITIONS
* Each delay runs from the moving input's half-supply point to the later of X and XN.
tran 1p $&tstop 0 1p
foreach k 1 2 3 4 5 6 7 8
  let x_at = -1
  let xn_at = -1
  meas tran x_at when v(x$k)=$&half cross=LAST
  meas tran xn_at when v(xn$k)=$&half cross=LAST
  meas tran x_end find v(x$k) at=$&tstop
  meas tran xn_end find v(xn$k) at=$&tstop
  meas tran expect find v(e$k) at=$&tstop
  let later = x_at
  if xn_at gt x_at
    let later = xn_at
  end
  let delay_ps = (later - start) * 1e12
  let bad = (x_at lt 0) + (xn_at lt 0) + (abs(x_end - expect) gt 0.1 * supply) + (abs(xn_end - supply + expect) gt 0.1 * supply)
  if bad gt 0
    let failed = failed + 1
  end
  echo "delay_ps_$k = $&delay_ps"
end
echo "failed_transitions = $&failed"
quit
.endc
.end
