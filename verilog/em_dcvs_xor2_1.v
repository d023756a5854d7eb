// Written by emchar (src/tools/emchar.cpp) from cells/em_dcvs_xor2_1.toml and lib/emcasc__tt.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_dcvs_xor2_1 (
    X,
    XN,
    A,
    AN,
    B,
    BN
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output X;
    output XN;
    input A;
    input AN;
    input B;
    input BN;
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

    assign X = (powered && (A ^ AN) && (B ^ BN)) ? (A ^ B) : 1'bx;
    assign XN = (powered && (A ^ AN) && (B ^ BN)) ? ~(A ^ B) : 1'bx;

    specify
        (A => X) = (0.4320, 0.1276);
        (AN => X) = (0.4320, 0.1276);
        (B => X) = (0.5161, 0.1321);
        (BN => X) = (0.5161, 0.1321);
        (A => XN) = (0.4252, 0.1249);
        (AN => XN) = (0.4252, 0.1249);
        (B => XN) = (0.5108, 0.1304);
        (BN => XN) = (0.5108, 0.1304);
    endspecify
endmodule
`endcelldefine
