em_detff_1 L2 capture when D rises within the clock inverter delay

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.6
.temp 100
.csparam supply={supply}

.include em_detff_1_study.spice

* TESTBENCH
VVPWR VPWR 0 {supply}
VCLK CLK 0 pwl(0 {supply} 1n {supply} 1.125n 0 4n 0 4.125n {supply})
VD D 0 pwl(0 0 1n 0)
XFF CLK D Q VPWR 0 em_detff_1
CQ Q 0 5f

.control
set num_threads=1
option noinit
save v(clk) v(q) v(xff.clkb) v(xff.x2) v(xff.y2) v(xff.q2) @m.xff.xp4.msky130_fd_pr__pfet_01v8[vth] @m.xff.xn6.msky130_fd_pr__nfet_01v8_lvt[vth]
let half = supply/2

* D RISE SWEEP
* L1 takes the prior bit at the falling edge at 1 ns and Q shows it until
* the rising edge at 4 ns. D is low by 2.125 ns and rises at the offset from
* CLK, both ramps 0.125 ns and compared at 50 %. The first offset, far past
* the clock inverter, gives the reference clock-to-Q. A clock-to-Q of -1
* means Q never crossed 50 %.
foreach prior 1 0
  let reference = -1
  foreach offset 400 -40 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 50 60 80 100 150 200
    let level = $prior * supply
    let start = 4e-9 + $offset * 1e-12
    let stop = start + 0.125e-9
    alter @vd[pwl] = [ 0 $&level 2n $&level 2.125n 0 $&start 0 $&stop $&supply ]
    tran 1p 9n

    let p4_overdrive = supply - v(xff.x2) - abs(@m.xff.xp4.msky130_fd_pr__pfet_01v8[vth])
    let n6_overdrive = v(xff.y2) - @m.xff.xn6.msky130_fd_pr__nfet_01v8_lvt[vth]
    meas tran x2_end find v(xff.x2) at=9n
    meas tran y2_end find v(xff.y2) at=9n
    meas tran q2_end find v(xff.q2) at=9n
    meas tran q_end find v(q) at=9n
    meas tran p4_end find p4_overdrive at=9n
    meas tran n6_end find n6_overdrive at=9n
    meas tran clk_to_clkb trig v(clk) val=$&half rise=1 targ v(xff.clkb) val=$&half fall=1
    let clk_to_q = -1e-12
    meas tran clk_to_q trig v(clk) val=$&half rise=1 targ v(q) val=$&half td=3n fall=1

    * STAGE 2 OF L2 AT THE END
    let driven = (p4_end gt 0) or (n6_end gt 0)
    let disagree = (p4_end lt 0) and (n6_end lt 0)
    let clk_to_clkb_ps = clk_to_clkb * 1e12
    let clk_to_q_ps = clk_to_q * 1e12
    if reference lt 0
      let reference = clk_to_q_ps
    end
    let push_out_ps = -1
    if (clk_to_q_ps gt 0) and (reference gt 0)
      let push_out_ps = clk_to_q_ps - reference
    end
    echo "prior = $prior offset_ps = $offset x2 = $&x2_end y2 = $&y2_end q2 = $&q2_end q = $&q_end p4_overdrive = $&p4_end n6_overdrive = $&n6_end driven = $&driven disagree = $&disagree clk_to_q_ps = $&clk_to_q_ps push_out_ps = $&push_out_ps"
    set clkb_delay = "$&clk_to_clkb_ps"
    destroy all
  end
end
echo "clk_to_clkb_ps = $clkb_delay"
quit
.endc
.end
