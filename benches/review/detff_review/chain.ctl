* Edges at 35 ns (rise, SECOND.L2 closes) and 40 ns (fall, SECOND.L1 closes); the closed latch's X
* is sampled 4 ns later. D_NS 7.5 makes SECOND store 1 at rises, 12.5 makes it store 0.
save v(clk) v(d) v(mid) v(q) v(xsecond.x1) v(xsecond.x2)
foreach d_ns 7.5 12.5
  foreach ramp_ps 100 300 600 1000 1500
    let ramp = $ramp_ps * 1e-12
    let width = 5e-9 - ramp
    let delay = $d_ns * 1e-9
    alter @vclk[pulse] = [ 0 $&supply 5n $&ramp $&ramp $&width 10n ]
    alter @vd[pulse] = [ 0 $&supply $&delay 50p 50p 4.95n 10n ]
    tran 2p 50n
    let races = 0
    foreach edge_ns 15 20 25 30 35 40 45
      let at = ($edge_ns + 4) * 1e-9
      meas tran mid_at find v(mid) at=$&at
      meas tran q_at find v(q) at=$&at
      if (mid_at gt supply/2) eq (q_at gt supply/2)
        let races = races + 1
      end
    end
    meas tran x2_rise find v(xsecond.x2) at=39n
    meas tran q_rise find v(q) at=39n
    meas tran x1_fall find v(xsecond.x1) at=44n
    meas tran q_fall find v(q) at=44n
    echo "d_ns = $d_ns ramp_ps = $ramp_ps races = $&races of 7 rise: q = $&q_rise x2 = $&x2_rise fall: q = $&q_fall x1 = $&x1_fall"
    destroy all
  end
end
