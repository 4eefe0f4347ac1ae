// rotlay_sc__einvd_1: Z = E ? !A : 'z (tri-state inverter, dual-rail enable; register-file read port).
// Dual-rail enable, modelled as its two stacks: the nfets (gates E, A) pull Z to 0, the pfets
// (gates E_B, A) pull it to 1.  With E_B = !E that is Z = E ? !A : 'z; with the rails equal
// only one stack can conduct (E = E_B = 1: Z = 0 when A = 1, else 'z; E = E_B = 0: Z = 1 when
// A = 0, else 'z), as in the circuit, so a read select changing its two rails one after the
// other never puts a value on the bus that no driver drives.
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

    wire pull_down, pull_up;

    and  and0 (pull_down, E, A);
    nor  nor0 (pull_up, E_B, A);
    bufif1 nstack (Z, 1'b0, pull_down);
    bufif1 pstack (Z, 1'b1, pull_up);

    specify
        if (E & !E_B) (A => Z) = (0:0:0, 0:0:0);
        // enable arcs: t01 t10 t0z tz1 t1z tz0
        (E => Z) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
        (E_B => Z) = (0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
