// rotlay_sc__mux4i_2: Y = !A[{S1,S0}] (dual-rail selects, inverting, drive 2).
// Dual-rail select: the model assumes S0_B = !S0 and S1_B = !S1 and drives Y = 'x when a select
// and its complement are equal (or unknown).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// Y = !A[{S1,S0}] with the select pairs (S0, S0_B) and (S1, S1_B); every row not listed
// gives 'x, in particular S0 == S0_B or S1 == S1_B.
primitive rotlay_sc__mux4i_2__udp (Y, A0, A1, A2, A3, S0, S0_B, S1, S1_B);
    output Y;
    input  A0, A1, A2, A3, S0, S0_B, S1, S1_B;
    table
    //  A0 A1 A2 A3 S0 S0_B S1 S1_B : Y
        0  ?  ?  ?  0  1    0  1    : 1;
        1  ?  ?  ?  0  1    0  1    : 0;
        ?  0  ?  ?  1  0    0  1    : 1;
        ?  1  ?  ?  1  0    0  1    : 0;
        ?  ?  0  ?  0  1    1  0    : 1;
        ?  ?  1  ?  0  1    1  0    : 0;
        ?  ?  ?  0  1  0    1  0    : 1;
        ?  ?  ?  1  1  0    1  0    : 0;
    endtable
endprimitive

`celldefine
module rotlay_sc__mux4i_2 (
    Y,
    A0,
    A1,
    A2,
    A3,
    S0,
    S0_B,
    S1,
    S1_B
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Y;
    input  A0;
    input  A1;
    input  A2;
    input  A3;
    input  S0;
    input  S0_B;
    input  S1;
    input  S1_B;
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

    rotlay_sc__mux4i_2__udp mux0 (Y, A0, A1, A2, A3, S0, S0_B, S1, S1_B);

    specify
        (A0 => Y) = (0:0:0, 0:0:0);
        (A1 => Y) = (0:0:0, 0:0:0);
        (A2 => Y) = (0:0:0, 0:0:0);
        (A3 => Y) = (0:0:0, 0:0:0);
        (S0 => Y) = (0:0:0, 0:0:0);
        (S0_B => Y) = (0:0:0, 0:0:0);
        (S1 => Y) = (0:0:0, 0:0:0);
        (S1_B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
