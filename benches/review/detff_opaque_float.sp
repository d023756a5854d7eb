em_detff_1 opaque L1 with D opposite to the stored bit

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

.include em_detff_1_study.spice

* TESTBENCH
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 {supply} 1n {supply} 1.1n 0)
VD D 0 pwl(0 {supply} 2n {supply} 2.1n 0)
XFF CLK D Q VPWR 0 em_detff_1
CQ Q 0 5f

.control
set num_threads=1
option noinit
save v(q) v(xff.x1) v(xff.y1) v(xff.q1) @m.xff.xp2.msky130_fd_pr__pfet_01v8[vth] @m.xff.xn3.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 10p 10.1u 0 1n

* P2 AND N3 OVERDRIVE
let p2_overdrive = supply - v(xff.x1) - abs(@m.xff.xp2.msky130_fd_pr__pfet_01v8[vth])
let n3_overdrive = v(xff.y1) - @m.xff.xn3.msky130_fd_pr__nfet_01v8_lvt[vth]
* P2 turns off where its overdrive falls through zero, -1 when it never does.
let p2_off = -1e-9
meas tran p2_off when p2_overdrive=0 fall=1
let p2_off_ns = p2_off * 1e9
echo "p2_off_ns = $&p2_off_ns"

* LEVELS OVER THE LOW PHASE
foreach at_ns 5 500 2000 10000
  let when = $at_ns / 1e9
  meas tran x1_at find v(xff.x1) at=$&when
  meas tran y1_at find v(xff.y1) at=$&when
  meas tran q1_at find v(xff.q1) at=$&when
  meas tran q_at find v(q) at=$&when
  meas tran p2_at find p2_overdrive at=$&when
  meas tran n3_at find n3_overdrive at=$&when
  echo "at_ns = $at_ns x1 = $&x1_at y1 = $&y1_at q1 = $&q1_at q = $&q_at p2_overdrive = $&p2_at n3_overdrive = $&n3_at"
end
quit
.endc
.end
