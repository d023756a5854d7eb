// Written by emchar (src/tools/emchar.cpp) from cells/em_fill_1.toml; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_fill_1 (
`ifdef USE_POWER_PINS
    VPWR
    , VGND
    , VPB
    , VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine
