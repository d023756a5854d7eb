em_inv_1 pfet candidates against sky130_fd_sc_hd__inv_1

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.param transient=1
.csparam supply={supply}
.csparam transient={transient}

* Extracted by `signoff extract signoff/emcasc.toml em_inv_1`.
.include ../../build/extracted/em_inv_1.spice

* TRANSITIONS
* A rises at 1 ns and falls at 3 ns, and its 20% to 80% time of 0.1 ns makes the full ramp
* 0.1/0.6 ns, as in the comparison bench.
.param ramp={0.1e-9/0.6} rise_at=1e-9 fall_at=3e-9
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
VVPWR VPWR 0 {supply}
VA A 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {supply} {fall_at} {supply} {fall_at+ramp} 0)
XT A 0 0 VPWR VPWR Y em_inv_1
CY Y 0 10f

* LEAKAGE
* One copy for each input state, each on its own supply, with VPB on VPWR as a tap puts it.
VHIGH HIGH 0 {supply}
VHIGH_A HIGH_A 0 {supply}
XH HIGH_A 0 0 HIGH HIGH YH em_inv_1
VLOW LOW 0 {supply}
XL 0 0 0 LOW LOW YL em_inv_1

.control
set num_threads=1
op
let high_pw = -i(vhigh) * supply * 1e12
let low_pw = -i(vlow) * supply * 1e12
echo "leak_high_pw = $&high_pw"
echo "leak_low_pw = $&low_pw"

if transient gt 0
  tran 1p 5n 0 1p
  let half = supply / 2
  meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_current integ i(va) from=$&rise_at to=$&fall_at
  let rise_ps = rise_delay * 1e12
  let fall_ps = fall_delay * 1e12
  let input_ff = -rise_current / supply * 1e15
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "input_ff = $&input_ff"
end
quit
.endc
.end
