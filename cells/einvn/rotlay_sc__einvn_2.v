// rotlay_sc__einvn_2: Z = !TE_B ? !A : 'z (tri-state inverter, active-low enable, drive 2).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__einvn_2 (
    Z,
    A,
    TE_B
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Z;
    input  A;
    input  TE_B;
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

    notif0 inv0 (Z, A, TE_B);

    specify
        if (!TE_B) (A => Z) = (0:0:0, 0:0:0);
        // enable arc: t01 t10 t0z tz1 t1z tz0
        (TE_B => Z) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
