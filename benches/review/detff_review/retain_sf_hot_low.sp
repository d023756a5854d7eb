em_detff_1 extracted, retention over a 500 ns phase with D toggling at sf 1.6 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param supply=1.6
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice
.include retain.inc

.control
set num_threads=1
option noinit
.include retain.ctl
quit
.endc
.end
