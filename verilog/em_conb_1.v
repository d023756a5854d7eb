// Written by emchar (src/tools/emchar.cpp) from cells/em_conb_1.toml; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_conb_1 (
    HI,
    LO
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    wire powered = 1'b1;
`endif

    assign HI = powered ? 1'b1 : 1'bx;
    assign LO = powered ? 1'b0 : 1'bx;
endmodule
`endcelldefine
