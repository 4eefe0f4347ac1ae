// rotlay_sc__clkbuf_1: X = A (clock buffer, balanced rise and fall).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__clkbuf_1 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output X;
    input  A;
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

    buf buf0 (X, A);

    specify
        (A => X) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
