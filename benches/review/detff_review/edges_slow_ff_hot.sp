em_detff_1 extracted, clock-to-Q and held edges with 1.5 ns clock ramps at ff 1.8 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param supply=1.8
.temp 100
.csparam supply={supply}

.include ../../../build/extracted/em_detff_1.spice
.include edges_slow.inc

.control
set num_threads=1
option noinit
.include edges_slow.ctl
quit
.endc
.end
