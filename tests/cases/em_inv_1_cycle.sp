em_inv_1 driven by a 100 MHz square wave into 10 fF

.lib "@MODEL_FILE@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@

* SUPPLIES
vpwr vpwr 0 dc @VDD@
vpb vpb 0 dc @VDD@
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0

* STIMULUS AND LOAD
* The full ramp is 0.1/0.6 ns, so 0.1 ns from 20% to 80%. A crosses 50% at 2.5 ns rising and at
* 7.5 ns falling in every period, which puts each edge in the middle of its half period.
.param ramp=0.1n/0.6
va a 0 pulse(0 @VDD@ {2.5n-ramp/2} {ramp} {ramp} {5n-ramp} 10n)
xcell a vgnd vnb vpb vpwr y em_inv_1
cload y 0 10f

.control
* The step is held at 2 ps because ngspice misplaces the 50% crossings when it may grow.
tran 2p 30n 0 2p
let supply_current = -(vpwr#branch + vpb#branch)
let half = @VDD@ / 2

* SECOND PERIOD
meas tran charge_period integ supply_current from=10n to=20n
meas tran charge_y_fall integ supply_current from=10n to=15n
meas tran charge_y_rise integ supply_current from=15n to=20n
meas tran delay_y_fall trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=2
meas tran delay_y_rise trig v(a) val=$&half fall=2 targ v(y) val=$&half rise=2

echo "charge_period = $&charge_period"
echo "charge_y_fall = $&charge_y_fall"
echo "charge_y_rise = $&charge_y_rise"
echo "delay_y_fall = $&delay_y_fall"
echo "delay_y_rise = $&delay_y_rise"
quit
.endc

.end
