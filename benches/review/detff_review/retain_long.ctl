save v(q) v(xff.x1) v(xff.x2)
tran 50p 10007n 0 1n
if latch eq 1
  let x = v(xff.x1)
else
  let x = v(xff.x2)
end
foreach at_ns 100 500 1000 2000 5000 9990
  let from = ($at_ns - 2) * 1e-9
  let to = $at_ns * 1e-9
  meas tran x_low min x from=$&from to=$&to
  meas tran x_high max x from=$&from to=$&to
  meas tran q_at find v(q) at=$&to
  echo "at_ns = $at_ns x_min = $&x_low x_max = $&x_high q = $&q_at"
end
meas tran x_end find x at=10000n
meas tran q_pulled find v(q) at=10006n
echo "x_end = $&x_end q_pulled = $&q_pulled"
