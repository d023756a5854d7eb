// Written by emchar (src/tools/emchar.cpp) from cells/em_tap_1.toml; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_tap_1 (
`ifdef USE_POWER_PINS
    VPWR
    , VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine
