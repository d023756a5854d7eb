// Written by emchar (src/tools/emchar.cpp) from cells/em_dcvs_mux2_1.toml and lib/emcasc__tt.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module em_dcvs_mux2_1 (
    X,
    XN,
    A0,
    A0N,
    A1,
    A1N,
    S,
    SN
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output X;
    output XN;
    input A0;
    input A0N;
    input A1;
    input A1N;
    input S;
    input SN;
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

    assign X = (powered && (A0 ^ A0N) && (A1 ^ A1N) && (S ^ SN)) ? ((A0 & ~S) | (A1 & S)) : 1'bx;
    assign XN = (powered && (A0 ^ A0N) && (A1 ^ A1N) && (S ^ SN)) ? ~((A0 & ~S) | (A1 & S)) : 1'bx;

    specify
        (A0 => X) = (0.5098, 0.1239);
        (A0N => X) = (0.5098, 0.1239);
        (A1 => X) = (0.4823, 0.1340);
        (A1N => X) = (0.4823, 0.1340);
        (S => X) = (0.5142, 0.1313);
        (SN => X) = (0.5142, 0.1313);
        (A0 => XN) = (0.4916, 0.1361);
        (A0N => XN) = (0.4916, 0.1361);
        (A1 => XN) = (0.5054, 0.1227);
        (A1N => XN) = (0.5054, 0.1227);
        (S => XN) = (0.5096, 0.1305);
        (SN => XN) = (0.5096, 0.1305);
    endspecify
endmodule
`endcelldefine
