// rotlay_sc__nand3_1: Y = !(A \& B \& C).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__nand3_1 (
    Y,
    A,
    B,
    C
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
    input  C;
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

    nand nand0 (Y, A, B, C);

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
