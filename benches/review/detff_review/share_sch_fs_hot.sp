em_detff_1 schematic, X before and after D turns opposite on a closed latch at fs 1.8 V 100 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.param supply=1.8
.temp 100
.csparam supply={supply}

.include ../../../cells/em_detff_1.cdl
.include share.inc

.control
set num_threads=1
option noinit
.include share.ctl
quit
.endc
.end
