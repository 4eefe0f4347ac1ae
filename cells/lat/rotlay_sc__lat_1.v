// rotlay_sc__lat_1: level-sensitive latch with a dual-rail gate, the register file's bit:
// while G = 1 (G_B = 0) Q_N = !D (transparent); while G = 0 (G_B = 1) Q_N holds (opaque).
// Dual-rail gate: the model assumes G_B = !G; G == G_B (or unknown) makes the stored value
// 'x unless D equals it.  No reset: Q_N is 'x until the latch is first open.
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// A setup or hold violation at the closing edge (`notifier`) makes the stored value 'x.
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// Stored value S (Q_N = !S): S = D while G = 1, G_B = 0; held while G = 0, G_B = 1.
primitive rotlay_sc__lat_1__udp (S, D, G, G_B, NOTIFIER);
    output S;
    input  D, G, G_B, NOTIFIER;
    reg    S;
    table
    //  D  G  G_B  N  : S : S+
        0  1   0   ?  : ? : 0;
        1  1   0   ?  : ? : 1;
        ?  0   1   ?  : ? : -;
        // gate pair unknown or equal: keep the value only where D agrees with it
        0  ?   ?   ?  : 0 : 0;
        1  ?   ?   ?  : 1 : 1;
        // D changing while the latch is closed
        *  0   1   ?  : ? : -;
        // any notifier change: unknown
        ?  ?   ?   *  : ? : x;
    endtable
endprimitive

`celldefine
module rotlay_sc__lat_1 (
    Q_N,
    D,
    G,
    G_B
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Q_N;
    input  D;
    input  G;
    input  G_B;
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

    reg  notifier;
    wire stored;

    rotlay_sc__lat_1__udp lat0 (stored, D, G, G_B, notifier);
    not inv0 (Q_N, stored);

    specify
        if (G & !G_B) (D => Q_N) = (0:0:0, 0:0:0);
        (posedge G => (Q_N -: D)) = (0:0:0, 0:0:0);
        (negedge G_B => (Q_N -: D)) = (0:0:0, 0:0:0);
        $setuphold (negedge G, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (negedge G, negedge D, 0:0:0, 0:0:0, notifier);
        $width (posedge G, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
