em_detff_1 extracted, shortest clock pulse that still captures at ss 1.60 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.6
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice

* TESTBENCH
* The latch that the pulse opens stores the complement of the bit at the edge at 1 ns. D turns
* to the bit at 2 ns, and the pulse under test has its first 50 % point at 4 ns. Clock ramps
* are 50 ps.
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 0 1n 0)
VD D 0 pwl(0 0 1n 0)
XFF CLK D Q 0 0 VPWR VPWR em_detff_1
CQ Q 0 10f

.control
set num_threads=1
option noinit
save v(q) v(xff.x1) v(xff.x2)
foreach high 1 0
  foreach bit 1 0
    foreach width_ps 80 100 120 140 160 200 250 300 400 500
      let active = $high * supply
      let rest = (1 - $high) * supply
      let level = $bit * supply
      let flip = (1 - $bit) * supply
      let fall_start = 3.975e-9 + $width_ps * 1e-12
      let fall_end = fall_start + 50e-12
      let settle = fall_end + 3e-9
      alter @vclk[pwl] = [ 0 $&active 0.95n $&active 1.05n $&rest 3.975n $&rest 4.025n $&active $&fall_start $&active $&fall_end $&rest ]
      alter @vd[pwl] = [ 0 $&flip 1.95n $&flip 2.05n $&level ]
      tran 2p 12n
      meas tran q_at find v(q) at=$&settle
      meas tran x1_at find v(xff.x1) at=$&settle
      meas tran x2_at find v(xff.x2) at=$&settle
      let good = abs(q_at - level) le 0.1 * supply
      echo "high_pulse = $high bit = $bit width_ps = $width_ps q = $&q_at x1 = $&x1_at x2 = $&x2_at good = $&good"
      destroy all
    end
  end
end
quit
.endc
.end
