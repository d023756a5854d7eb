em_detff_1 extracted, Q and supply current through a 500 ns phase after L1 closes on a mid X1 at ss

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.6
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice

* TESTBENCH
* As midlevel_ss.sp, held for 500 ns after the falling edge at 5 ns.
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 {supply} 5n {supply} 5.1n 0)
VD D 0 pwl(0 0 5n 0 5.05n {supply})
XFF CLK D Q 0 0 VPWR VPWR em_detff_1
CQ Q 0 10f

.control
set num_threads=1
option noinit
save v(q) v(xff.x1) i(vvpwr)
foreach offset_ps -115 -110 -105
  let start = 5.05e-9 + $offset_ps * 1e-12 - 25e-12
  let stop = start + 50e-12
  alter @vd[pwl] = [ 0 0 $&start 0 $&stop $&supply ]
  tran 5p 505n 0 1n
  foreach at_ns 10 100 505
    let at = $at_ns * 1e-9
    meas tran x1_at find v(xff.x1) at=$&at
    meas tran q_at find v(q) at=$&at
    meas tran current find i(vvpwr) at=$&at
    let supply_na = -current * 1e9
    echo "offset_ps = $offset_ps at_ns = $at_ns x1 = $&x1_at q = $&q_at supply_na = $&supply_na"
  end
  destroy all
end
quit
.endc
.end
