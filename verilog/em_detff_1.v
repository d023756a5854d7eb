// Written by emchar (src/tools/emchar.cpp) from cells/em_detff_1.toml and lib/emcasc__tt.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_detff_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output Q;
    input CLK;
    input D;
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

    reg state;
    always @(posedge CLK or negedge CLK) state <= D;
    assign Q = powered ? state : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0.1750, 0.1217);
        (negedge CLK => (Q +: D)) = (0.2488, 0.2155);
    endspecify
endmodule
`endcelldefine
