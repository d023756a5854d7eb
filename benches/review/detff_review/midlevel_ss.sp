em_detff_1 extracted, L1 closing while D rises at ss 1.60 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.6
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice

* TESTBENCH
* L1 is open with D at 0 until CLK falls at 5 ns (50 % at 5.05 ns). D rises with a 50 ps ramp,
* its 50 % point offset_ps from the clock's.
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 {supply} 5n {supply} 5.1n 0)
VD D 0 pwl(0 0 5n 0 5.05n {supply})
XFF CLK D Q 0 0 VPWR VPWR em_detff_1
CQ Q 0 10f

.control
set num_threads=1
option noinit
save v(q) v(xff.x1) v(xff.q1) i(vvpwr)

* OFFSET SWEEP
foreach offset_ps -200 -160 -140 -130 -120 -110 -100 -90 -80 -70 -60 -50 -40 -20 0 40
  let start = 5.05e-9 + $offset_ps * 1e-12 - 25e-12
  let stop = start + 50e-12
  alter @vd[pwl] = [ 0 0 $&start 0 $&stop $&supply ]
  tran 2p 12n
  meas tran x1_at find v(xff.x1) at=12n
  meas tran q_at find v(q) at=12n
  meas tran current avg i(vvpwr) from=11n to=12n
  let supply_na = -current * 1e9
  echo "offset_ps = $offset_ps x1 = $&x1_at q = $&q_at supply_na = $&supply_na"
  destroy all
end
quit
.endc
.end
