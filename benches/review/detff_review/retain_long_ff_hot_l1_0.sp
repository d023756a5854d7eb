em_detff_1 extracted, L1 storing 0 over a 10 us phase with D toggling at ff 1.8 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param supply=1.8
.temp 100
.csparam supply={supply}

.param bit=0 latch=1

.include ../../../build/extracted/em_detff_1.spice
.include retain_long.inc

.control
set num_threads=1
option noinit
let latch = 1
.include retain_long.ctl
quit
.endc
.end
