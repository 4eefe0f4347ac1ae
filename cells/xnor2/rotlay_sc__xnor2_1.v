// rotlay_sc__xnor2_1: Y = !(A ^ B).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__xnor2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    xnor xnor0 (Y, A, B);

    specify
        (A *> Y) = (0:0:0, 0:0:0);
        (B *> Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
