em_detff_1 extracted, two flip-flops in series with clock skew at sf 1.8 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param supply=1.8
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice
.include skew.inc

.control
set num_threads=1
option noinit
.include skew.ctl
quit
.endc
.end
