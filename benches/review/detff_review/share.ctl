save v(q) v(xff.x1) v(xff.x2)
foreach latch 1 0
  foreach bit 1 0
    alterparam latch = $latch
    alterparam bit = $bit
    reset
    tran 2p 6n
    if $latch eq 1
      let x = v(xff.x1)
      set name = L1
    else
      let x = v(xff.x2)
      set name = L2
    end
    meas tran x_before find x at=1.95n
    meas tran x_after find x at=6n
    meas tran x_peak max x from=1.95n to=6n
    meas tran x_dip min x from=1.95n to=6n
    echo "latch = $name bit = $bit x_before = $&x_before x_after = $&x_after x_max = $&x_peak x_min = $&x_dip"
    destroy all
  end
end
