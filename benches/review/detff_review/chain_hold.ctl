* CASES
* last_ns 35 holds CLK high after a rise, 40 holds it low after a fall; both store 1 in SECOND.
save v(mid) v(q) v(xsecond.x1) v(xsecond.x2)
foreach last_ns 35 40
  foreach ramp_ps 100 1500
    foreach skew_ps 0 100
      let last = $last_ns * 1e-9
      let ramp = $ramp_ps * 1e-12
      let skew = $skew_ps * 1e-12
      if $last_ns eq 35
        let high = 1
        let d_start = 7.5e-9
      else
        let high = 0
        let d_start = 12.5e-9
      end
      alterparam last = $&last
      alterparam ramp = $&ramp
      alterparam skew = $&skew
      alterparam high = $&high
      alterparam d_start = $&d_start
      reset
      let stop = last + 506e-9
      tran 10p $&stop 0 1n
      if $last_ns eq 35
        let x = v(xsecond.x2)
      else
        let x = v(xsecond.x1)
      end
      let early = last + 4e-9
      let late = last + 500e-9
      let pulled = last + 505e-9
      meas tran mid_early find v(mid) at=$&early
      meas tran x_early find x at=$&early
      meas tran x_late find x at=$&late
      meas tran q_late find v(q) at=$&late
      meas tran q_pulled find v(q) at=$&pulled
      let held = q_pulled ge 0.9 * supply
      echo "last_ns = $last_ns ramp_ps = $ramp_ps skew_ps = $skew_ps first_q = $&mid_early x_4ns = $&x_early x_500ns = $&x_late q_500ns = $&q_late q_pulled = $&q_pulled held = $&held"
      destroy all
    end
  end
end
