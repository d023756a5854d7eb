em_detff_1 extracted, X above the supply after D rises on a stored 0 at ff 1.95 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param supply=1.95
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice
.include overshoot.inc

.control
set num_threads=1
option noinit
.include overshoot.ctl
quit
.endc
.end
