// Written by emchar (src/tools/emchar.cpp) from cells/em_inv_1.toml and lib/emcasc__tt.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output Y;
    input A;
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

    assign Y = powered ? ~A : 1'bx;

    specify
        (A => Y) = (0.1303, 0.0775);
    endspecify
endmodule
`endcelldefine
