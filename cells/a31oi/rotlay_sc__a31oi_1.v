// rotlay_sc__a31oi_1: Y = !((A1 \& A2 \& A3) | B1).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__a31oi_1 (
    Y,
    A1,
    A2,
    A3,
    B1
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Y;
    input  A1;
    input  A2;
    input  A3;
    input  B1;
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

    wire and0_out;

    and and0 (and0_out, A1, A2, A3);
    nor nor0 (Y, and0_out, B1);

    specify
        (A1 => Y) = (0:0:0, 0:0:0);
        (A2 => Y) = (0:0:0, 0:0:0);
        (A3 => Y) = (0:0:0, 0:0:0);
        (B1 => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
