save v(xff.x1) v(xff.x2)
foreach latch 1 0
  alterparam latch = $latch
  reset
  tran 20p 2002n 0 1n
  if $latch eq 1
    let x = v(xff.x1)
    set name = L1
  else
    let x = v(xff.x2)
    set name = L2
  end
  meas tran x_max max x from=1n to=2002n
  meas tran x_3 find x at=3n
  meas tran x_100 find x at=102n
  meas tran x_500 find x at=502n
  meas tran x_2000 find x at=2002n
  let below = -1e-9
  meas tran below when x=1.95 fall=last
  let below_ns = below * 1e9
  echo "latch = $name supply = $&supply x_max = $&x_max x_1ns = $&x_3 x_100ns = $&x_100 x_500ns = $&x_500 x_2000ns = $&x_2000 last_fall_through_1v95_ns = $&below_ns"
  destroy all
end
