* A race is SECOND.Q equal to FIRST.Q 4 ns after an edge, sampled at seven edges.
save v(mid) v(q)
foreach d_ns 7.5 12.5
  foreach ramp_ps 100 1500
    foreach skew_ps 0 50 100 150 200 250 300 400
      let ramp = $ramp_ps * 1e-12
      let width = 5e-9 - ramp
      let delay = $d_ns * 1e-9
      let late = 5e-9 + $skew_ps * 1e-12
      alter @vclk[pulse] = [ 0 $&supply 5n $&ramp $&ramp $&width 10n ]
      alter @vclklate[pulse] = [ 0 $&supply $&late $&ramp $&ramp $&width 10n ]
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
      echo "d_ns = $d_ns ramp_ps = $ramp_ps skew_ps = $skew_ps races = $&races of 7"
      destroy all
    end
  end
end
