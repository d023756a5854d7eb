em_dcvs_mux2_1 pull-down width against the cross-coupled pfets

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

* CANDIDATE
.param nfet_w=0.54 pfet_w=0.42
.csparam nfet_w={nfet_w}
.csparam pfet_w={pfet_w}

.include ../../cells/em_inv_1.cdl

* CELL
.subckt em_dcvs_mux2_1 A0 A0N A1 A1N S SN VGND VNB VPB VPWR X XN wn=0.54 wp=0.42
XNS NS S VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNSN NSN SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNX0 X A1N NS VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNX1 X A0N NSN VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNXN0 XN A1 NS VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNXN1 XN A0 NSN VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPXN XN X VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* STATIC PATHS
* Each copy turns one path on, and the instance ties the other output to VGND so that the
* holding pfet stays fully on. The unselected data input follows the selected one.
.subckt mux2_static X XN VPWR a0=0 a1=0 s=0 hold_w=0.42
VA0 A0 0 {a0*supply}
VA0N A0N 0 {(1-a0)*supply}
VA1 A1 0 {a1*supply}
VA1N A1N 0 {(1-a1)*supply}
VS S 0 {s*supply}
VSN SN 0 {(1-s)*supply}
XDUT A0 A0N A1 A1N S SN 0 0 VPWR VPWR X XN em_dcvs_mux2_1 wn={nfet_w} wp={hold_w}
.ends

* TRANSITIONS
* The true inputs ramp at edge, and em_inv_1 makes each complement. With heavy=1 the output
* that rises carries 60 fF and the one pulled down 10 fF.
.param edge=0.5e-9 ramp={0.1e-9/0.6} light_load=10e-15 heavy_load=60e-15
.csparam edge={edge}
.csparam ramp={ramp}
.subckt mux2_transition X XN EXPECT VPWR a0_from=0 a0_to=0 a1_from=0 a1_to=0 s_from=0 s_to=0 heavy=0
.param x_to={s_to*a1_to+(1-s_to)*a0_to}
VA0 A0 0 pwl(0 {a0_from*supply} {edge} {a0_from*supply} {edge+ramp} {a0_to*supply})
VA1 A1 0 pwl(0 {a1_from*supply} {edge} {a1_from*supply} {edge+ramp} {a1_to*supply})
VS S 0 pwl(0 {s_from*supply} {edge} {s_from*supply} {edge+ramp} {s_to*supply})
XINVA0 A0 0 0 VPWR VPWR A0N em_inv_1
XINVA1 A1 0 0 VPWR VPWR A1N em_inv_1
XINVS S 0 0 VPWR VPWR SN em_inv_1
XDUT A0 A0N A1 A1N S SN 0 0 VPWR VPWR X XN em_dcvs_mux2_1 wn={nfet_w} wp={pfet_w}
CX X 0 {light_load+(heavy_load-light_load)*heavy*x_to}
CXN XN 0 {light_load+(heavy_load-light_load)*heavy*(1-x_to)}
VEXPECT EXPECT 0 {x_to*supply}
.ends

* TESTBENCH
VVPWR VPWR 0 {supply}

* XS1 and XS2 pull X low, XS3 and XS4 pull XN low
.param hold_w1={pfet_w} hold_w2={pfet_w} hold_w3={pfet_w} hold_w4={pfet_w}
XS1 L1 0 VPWR mux2_static a0=0 a1=0 s=1 hold_w={hold_w1}
XS2 L2 0 VPWR mux2_static a0=0 a1=0 s=0 hold_w={hold_w2}
XS3 0 L3 VPWR mux2_static a0=1 a1=1 s=1 hold_w={hold_w3}
XS4 0 L4 VPWR mux2_static a0=1 a1=1 s=0 hold_w={hold_w4}

* A0 moving with S low, A1 low and high
XT1 X1 XN1 E1 VPWR mux2_transition a0_from=0 a0_to=1 a1_from=0 a1_to=0 s_from=0 s_to=0
XT2 X2 XN2 E2 VPWR mux2_transition a0_from=1 a0_to=0 a1_from=0 a1_to=0 s_from=0 s_to=0
XT3 X3 XN3 E3 VPWR mux2_transition a0_from=0 a0_to=1 a1_from=1 a1_to=1 s_from=0 s_to=0
XT4 X4 XN4 E4 VPWR mux2_transition a0_from=1 a0_to=0 a1_from=1 a1_to=1 s_from=0 s_to=0
* A1 moving with S high, A0 low and high
XT5 X5 XN5 E5 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=0 a1_to=1 s_from=1 s_to=1
XT6 X6 XN6 E6 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=0 s_from=1 s_to=1
XT7 X7 XN7 E7 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=1 s_from=1 s_to=1
XT8 X8 XN8 E8 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=1 a1_to=0 s_from=1 s_to=1
* S moving with A1 high and A0 low, then A1 low and A0 high
XT9 X9 XN9 E9 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=1 s_from=0 s_to=1
XT10 X10 XN10 E10 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=1 s_from=1 s_to=0
XT11 X11 XN11 E11 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=0 s_from=0 s_to=1
XT12 X12 XN12 E12 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=0 s_from=1 s_to=0
* The same edges with 60 fF on the rising output
XT13 X13 XN13 E13 VPWR mux2_transition a0_from=0 a0_to=1 a1_from=0 a1_to=0 s_from=0 s_to=0 heavy=1
XT14 X14 XN14 E14 VPWR mux2_transition a0_from=1 a0_to=0 a1_from=0 a1_to=0 s_from=0 s_to=0 heavy=1
XT15 X15 XN15 E15 VPWR mux2_transition a0_from=0 a0_to=1 a1_from=1 a1_to=1 s_from=0 s_to=0 heavy=1
XT16 X16 XN16 E16 VPWR mux2_transition a0_from=1 a0_to=0 a1_from=1 a1_to=1 s_from=0 s_to=0 heavy=1
XT17 X17 XN17 E17 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=0 a1_to=1 s_from=1 s_to=1 heavy=1
XT18 X18 XN18 E18 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=0 s_from=1 s_to=1 heavy=1
XT19 X19 XN19 E19 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=1 s_from=1 s_to=1 heavy=1
XT20 X20 XN20 E20 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=1 a1_to=0 s_from=1 s_to=1 heavy=1
XT21 X21 XN21 E21 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=1 s_from=0 s_to=1 heavy=1
XT22 X22 XN22 E22 VPWR mux2_transition a0_from=0 a0_to=0 a1_from=1 a1_to=1 s_from=1 s_to=0 heavy=1
XT23 X23 XN23 E23 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=0 s_from=0 s_to=1 heavy=1
XT24 X24 XN24 E24 VPWR mux2_transition a0_from=1 a0_to=1 a1_from=0 a1_to=0 s_from=1 s_to=0 heavy=1

.control
set num_threads=1
option noinit
let half = supply / 2
let start = edge + ramp / 2
let tstop = 6e-9

* Vectors made before the first analysis live in the constants plot, so every later plot
* reads and updates the same ones.
let mid = 0
let worst_level = 0
let width_limit = 4
let failed = 0
let worst_light = 0
let worst_light_at = 0
let worst_heavy = 0
let worst_heavy_at = 0
foreach k 1 2 3 4
  let level$k = 0
  let low$k = pfet_w
  let high$k = 4
end

* STATIC LEVEL
op
foreach k 1 2 3 4
  let level$k = v(l$k)
  if level$k gt worst_level
    let worst_level = level$k
  end
end

* HOLDING PFET BISECTION
* Each path's own pfet width goes from pfet_w to 4 um in 12 steps. A high bound still at
* 4 um means that no width in the range lifts the output to half the supply.
repeat 12
  foreach k 1 2 3 4
    let mid = (low$k + high$k) / 2
    alterparam hold_w$k = $&mid
  end
  reset
  op
  foreach k 1 2 3 4
    let mid = (low$k + high$k) / 2
    if v(l$k) ge half
      let high$k = mid
    else
      let low$k = mid
    end
  end
end
foreach k 1 2 3 4
  let limit = 4
  if high$k lt 4
    let limit = low$k
  end
  if level$k ge half
    let limit = 0
  end
  if limit lt width_limit
    let width_limit = limit
  end
end

* TRANSITIONS
tran 1p $&tstop 0 5p
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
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
  let delay = later - start
  let x_off = abs(x_end - expect)
  let xn_off = abs(xn_end - (supply - expect))
  let bad = (x_at lt 0) + (xn_at lt 0) + (x_off gt 0.1 * supply) + (xn_off gt 0.1 * supply)
  if bad gt 0
    let failed = failed + 1
  end
  if $k le 12
    if delay gt worst_light
      let worst_light = delay
      let worst_light_at = $k
    end
  else
    if delay gt worst_heavy
      let worst_heavy = delay
      let worst_heavy_at = $k
    end
  end
end

* RESULTS
let static_share = worst_level / supply
let width_margin = width_limit / pfet_w
let delay_light_ps = worst_light * 1e12
let delay_heavy_ps = worst_heavy * 1e12
echo "nfet_w = $&nfet_w"
echo "pfet_w = $&pfet_w"
echo "static_level = $&worst_level"
echo "static_share = $&static_share"
echo "width_limit = $&width_limit"
echo "width_margin = $&width_margin"
echo "delay_light_ps = $&delay_light_ps"
echo "delay_light_transition = $&worst_light_at"
echo "delay_heavy_ps = $&delay_heavy_ps"
echo "delay_heavy_transition = $&worst_heavy_at"
echo "failed_transitions = $&failed"
quit
.endc
.end
