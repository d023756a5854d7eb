em_detff_1 extracted, the six operations of operations.sp at tt

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25

.include ../../../build/extracted/em_detff_1.spice

* TESTBENCH
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 {supply} 1.95n {supply} 2.05n 0 5.95n 0 6.05n {supply} 9.95n {supply} 10.05n 0
+ 13.95n 0 14.05n {supply} 17.95n {supply} 18.05n 0 21.95n 0 22.05n {supply})
VD D 0 pwl(0 0 3.95n 0 4.05n {supply} 7.95n {supply} 8.05n 0 15.95n 0 16.05n {supply}
+ 19.95n {supply} 20.05n 0)
XFF CLK D Q 0 0 VPWR VPWR em_detff_1
CQ Q 0 10f

.control
set num_threads=1
option noinit
save v(clk) v(d) v(q) v(xff.q1) v(xff.q2) v(xff.x1) v(xff.x2)
tran 1p 25n

* LEVELS AROUND EACH EDGE
foreach edge_ns 2 6 10 14 18 22
  foreach offset_ns -0.1 1
    let at = ($edge_ns + $offset_ns) * 1e-9
    meas tran x1_at find v(xff.x1) at=$&at
    meas tran x2_at find v(xff.x2) at=$&at
    meas tran q1_at find v(xff.q1) at=$&at
    meas tran q2_at find v(xff.q2) at=$&at
    meas tran q_at find v(q) at=$&at
    echo "edge_ns = $edge_ns offset_ns = $offset_ns x1 = $&x1_at x2 = $&x2_at q1 = $&q1_at q2 = $&q2_at q = $&q_at"
  end
end
meas tran x1_max max v(xff.x1)
meas tran x2_max max v(xff.x2)
meas tran x1_min min v(xff.x1)
meas tran x2_min min v(xff.x2)
echo "x1_max = $&x1_max x2_max = $&x2_max x1_min = $&x1_min x2_min = $&x2_min"
quit
.endc
.end
