em_detff_1 schematic, clock-to-Q and held edges at ss 1.6 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.6
.temp 100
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
