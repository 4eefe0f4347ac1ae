// rotlay_sc__seldrv_2: X = A, X_B = !A (select driver for the dual-rail cells, matched delay).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__seldrv_2 (
    X,
    X_B,
    A
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output X;
    output X_B;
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
    not inv0 (X_B, A);

    specify
        (A => X) = (0:0:0, 0:0:0);
        (A => X_B) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
