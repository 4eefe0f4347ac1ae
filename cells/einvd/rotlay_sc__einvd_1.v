// rotlay_sc__einvd_1: Z = E ? !A : 'z (tri-state inverter, dual-rail enable; register-file read port).
// Dual-rail enable: the model assumes E_B = !E and drives Z = 'x when E == E_B (or unknown).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__einvd_1 (
    Z,
    A,
    E,
    E_B
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Z;
    input  A;
    input  E;
    input  E_B;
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

    // Z = E ? !A : 'z with the enable pair (E, E_B); E == E_B gives 'x.
    assign Z = (E === 1'b1 && E_B === 1'b0) ? ~A :
               (E === 1'b0 && E_B === 1'b1) ? 1'bz : 1'bx;

    specify
        if (E & !E_B) (A => Z) = (0:0:0, 0:0:0);
        // enable arcs: t01 t10 t0z tz1 t1z tz0
        (E => Z) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
        (E_B => Z) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
