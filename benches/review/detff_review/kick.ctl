* The first run of each case keeps the aggressor quiet, for the reference level of X.
save v(q) v(xff.x1) v(xff.x2) v(xff.q1) v(xff.q2)
foreach latch 1 0
  foreach bit 1 0
    alterparam latch = $latch
    alterparam bit = $bit
    reset
    alter @vaggressor[pulse] = [ 0 0 2.5n 50p 50p 0.95n 2n ]
    tran 20p 507n 0 1n
    meas tran ref_x1 find v(xff.x1) at=500n
    meas tran ref_x2 find v(xff.x2) at=500n
    set quiet_x1 = "$&ref_x1"
    set quiet_x2 = "$&ref_x2"
    destroy all
    alterparam latch = $latch
    alterparam bit = $bit
    reset
    tran 20p 507n 0 1n
    if $latch eq 1
      let x = v(xff.x1)
      set quiet = "$quiet_x1"
      set name = L1
    else
      let x = v(xff.x2)
      set quiet = "$quiet_x2"
      set name = L2
    end
    meas tran q_min min v(q) from=3n to=495n
    meas tran q_max max v(q) from=3n to=495n
    meas tran x_end find x at=500n
    meas tran q_pulled find v(q) at=506n
    let held = abs(q_pulled - $bit * supply) le 0.1 * supply
    echo "latch = $name bit = $bit q_min = $&q_min q_max = $&q_max x_end = $&x_end x_end_quiet = $quiet q_pulled = $&q_pulled held = $&held"
    destroy all
  end
end
