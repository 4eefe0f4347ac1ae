// rotlay_sc__tie_1: HI = 1, LO = 0 (tie cell: constants without a gate on a supply rail).
// No specify block: the outputs never change.
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__tie_1 (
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

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine

`default_nettype wire
