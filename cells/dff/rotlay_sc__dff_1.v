// rotlay_sc__dff_1: positive-edge D flip-flop: Q takes D at the rising edge of CLK (the
// kit's dfxtp function; no reset: Q is 'x until the first edge).
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// A setup or hold violation (the specify block's $setuphold toggles `notifier`) makes Q 'x.
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// Q+ = D at a rising CLK edge; a CLK edge from or to 'x keeps Q only where D equals it;
// any notifier change makes Q 'x.
primitive rotlay_sc__dff_1__udp (Q, D, CLK, NOTIFIER);
    output Q;
    input  D, CLK, NOTIFIER;
    reg    Q;
    table
    //  D  CLK   N  : Q : Q+
        0  (01)  ?  : ? : 0;
        1  (01)  ?  : ? : 1;
        0  (0x)  ?  : 0 : 0;
        1  (0x)  ?  : 1 : 1;
        0  (x1)  ?  : 0 : 0;
        1  (x1)  ?  : 1 : 1;
        ?  (?0)  ?  : ? : -;
        ?  (1x)  ?  : ? : -;
        *   ?    ?  : ? : -;
        ?   ?    *  : ? : x;
    endtable
endprimitive

`celldefine
module rotlay_sc__dff_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output Q;
    input  CLK;
    input  D;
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

    reg notifier;

    rotlay_sc__dff_1__udp ff0 (Q, D, CLK, notifier);

    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 0:0:0, 0, notifier);
        $width (negedge CLK, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
