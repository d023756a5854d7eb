em_detff_1 extracted, two flip-flops in series at fs 1.8 V 100 C against the clock ramp

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.param supply=1.8
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice
.include chain.inc

.control
set num_threads=1
option noinit
.include chain.ctl
quit
.endc
.end
