em_detff_1 schematic, clock-to-Q and held edges at tt 1.8 V 25 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25
.csparam supply={supply}

.include ../../../cells/em_detff_1.cdl
.include edges.inc

.control
set num_threads=1
option noinit
.include edges.ctl
quit
.endc
.end
