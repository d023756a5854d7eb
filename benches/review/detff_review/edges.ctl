save v(clk) v(q) i(vvpwr)
let half = supply / 2
foreach load_ff 2 10 35 110
  let load_value = $load_ff * 1e-15
  alterparam load = $&load_value
  reset
  tran 1p 42n
  meas tran rise_q_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=11n
  meas tran fall_q_rise trig v(clk) val=$&half fall=4 targ v(q) val=$&half rise=1 td=31n
  meas tran fall_q_fall trig v(clk) val=$&half fall=3 targ v(q) val=$&half fall=1 td=23n
  meas tran rise_q_fall trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=35n
  * HELD EDGES
  meas tran low_8 max v(q) from=7.8n to=10n
  meas tran high_16 min v(q) from=15.8n to=18n
  meas tran high_20 min v(q) from=19.8n to=22n
  meas tran low_28 max v(q) from=27.8n to=30n
  meas tran low_40 max v(q) from=39.8n to=42n
  echo "load_ff = $load_ff clk_rise_q_rise_ps = $&rise_q_rise clk_fall_q_rise_ps = $&fall_q_rise clk_fall_q_fall_ps = $&fall_q_fall clk_rise_q_fall_ps = $&rise_q_fall"
  echo "load_ff = $load_ff held_edges: q_max_8 = $&low_8 q_min_16 = $&high_16 q_min_20 = $&high_20 q_max_28 = $&low_28 q_max_40 = $&low_40"
  destroy all
end
