em_detff_1 least CLK high and low phase for a correct Q

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

.include em_detff_1_study.spice

* TESTBENCH
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 0 1n 0)
VD D 0 pwl(0 0 1n 0)
XFF CLK D Q VPWR 0 em_detff_1
CQ Q 0 5f

.control
set num_threads=1
option noinit
save v(q)

* PULSE WIDTH BISECTION
* The closing latch holds the complement of the bit from the edge at 1 ns.
* D changes to the bit at 2 ns, the pulse under test starts at 4 ns and
* Q is checked 3 ns after it ends. Clock ramps are 25 ps so that pulses
* down to 25 ps between 50 % points still reach both rails. A result of
* 625 ps means that no width passed.
let ramp = 25e-12
let first = 1e-9 + ramp
let start = 4e-9 + ramp
foreach phase 1 0
  foreach bit 1 0
    let high = $phase * supply
    let low = supply - high
    let before = (1 - $bit) * supply
    let after = $bit * supply
    let pass_width = 625e-12
    let fail_width = ramp
    let step = 0
    while step lt 10
      let width = (pass_width + fail_width) / 2
      let back = 4e-9 + width
      let settled = back + ramp
      alter @vd[pwl] = [ 0 $&before 2n $&before 2.125n $&after 9n $&after ]
      alter @vclk[pwl] = [ 0 $&high 1n $&high $&first $&low 4n $&low $&start $&high $&back $&high $&settled $&low 9n $&low ]
      tran 1p 8n
      meas tran q_end find v(q) at=8n
      if abs(q_end - after) lt 0.1 * supply
        let pass_width = width
      else
        let fail_width = width
      end
      destroy all
      let step = step + 1
    end
    let width_ps = pass_width * 1e12
    if $phase eq 1
      echo "min_high_ps_bit$bit = $&width_ps"
    else
      echo "min_low_ps_bit$bit = $&width_ps"
    end
  end
end
quit
.endc
.end
