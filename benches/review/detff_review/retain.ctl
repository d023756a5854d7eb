* PATTERNS
* latch 1 is L1 (CLK falls at 1 ns) and 0 is L2 (CLK rises). period_ns 0 holds D opposite from 1.95 ns; otherwise D toggles with that period.
save v(q) v(xff.x1) v(xff.x2) v(xff.q1) v(xff.q2) i(vvpwr)
foreach latch 1 0
  foreach bit 1 0
    foreach period_ns 0 20 2
      alterparam latch = $latch
      alterparam bit = $bit
      reset
      if $period_ns gt 0
        let period = $period_ns * 1e-9
        let width = period / 2 - 50e-12
        alter @vtoggle[pulse] = [ 0 1 2n 50p 50p $&width $&period ]
      else
        alter @vtoggle[pulse] = [ 1 1 2n 50p 50p 1n 2n ]
      end
      tran 20p 507n 0 1n
      if $latch eq 1
        let x = v(xff.x1)
        set name = L1
      else
        let x = v(xff.x2)
        set name = L2
      end
      meas tran x_max max x from=2n to=500n
      meas tran x_min min x from=2n to=500n
      meas tran x_end find x at=500n
      meas tran q_end find v(q) at=500n
      meas tran q_pulled find v(q) at=506n
      meas tran supply_current avg i(vvpwr) from=490n to=495n
      let held = abs(q_pulled - $bit * supply) le 0.1 * supply
      let supply_na = -supply_current * 1e9
      echo "latch = $name bit = $bit period_ns = $period_ns x_min = $&x_min x_max = $&x_max x_end = $&x_end q_end = $&q_end q_pulled = $&q_pulled held = $&held supply_na = $&supply_na"
      destroy all
    end
  end
end
