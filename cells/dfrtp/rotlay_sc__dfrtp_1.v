// rotlay_sc__dfrtp_1: positive-edge D flip-flop with an active-low asynchronous reset: Q takes
// D at the rising edge of CLK while RESET_B = 1; RESET_B = 0 clears Q at once, whatever CLK
// does, and Q stays 0 until the first rising edge after the release (the kit's dfrtp function).
// Q is 'x until the first edge or reset.
// Functional model, written from the cell's description, not derived from its layout (library rotlay_sc).
// A timing violation (the specify block's checks toggle `notifier`) makes Q 'x, unless the
// reset holds it at 0.
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// RESET_B = 0 gives Q+ = 0 (a level row: it wins over every edge row); else Q+ = D at a rising
// CLK edge.  Where CLK or RESET_B goes to or from 'x, Q is kept only where every outcome
// agrees (D equal to Q, or Q already 0); any notifier change makes Q 'x.
primitive rotlay_sc__dfrtp_1__udp (Q, D, CLK, RESET_B, NOTIFIER);
    output Q;
    input  D, CLK, RESET_B, NOTIFIER;
    reg    Q;
    table
    //  D  CLK   R   N  : Q : Q+
        ?   ?    0   ?  : ? : 0;
        0  (01)  ?   ?  : ? : 0;
        1  (01)  1   ?  : ? : 1;
        0  (0x)  ?   ?  : 0 : 0;
        1  (0x)  1   ?  : 1 : 1;
        0  (x1)  ?   ?  : 0 : 0;
        1  (x1)  1   ?  : 1 : 1;
        ?  (?0)  1   ?  : ? : -;
        ?  (?0)  x   ?  : 0 : 0;
        ?  (1x)  1   ?  : ? : -;
        ?  (1x)  x   ?  : 0 : 0;
        *   ?    1   ?  : ? : -;
        *   ?    x   ?  : 0 : 0;
        ?   b  (?1)  ?  : ? : -;
        ?   b  (?x)  ?  : 0 : 0;
        ?   ?    ?   *  : ? : x;
    endtable
endprimitive

`celldefine
module rotlay_sc__dfrtp_1 (
    Q,
    CLK,
    D,
    RESET_B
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
    input  RESET_B;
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

    rotlay_sc__dfrtp_1__udp ff0 (Q, D, CLK, RESET_B, notifier);

    // D's setup and hold matter only while the reset is released (as the kit's cond0)
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge RESET_B => (Q +: RESET_B)) = (0:0:0);
        $setuphold (posedge CLK &&& RESET_B, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK &&& RESET_B, negedge D, 0:0:0, 0:0:0, notifier);
        $recrem (posedge RESET_B, posedge CLK, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 0:0:0, 0, notifier);
        $width (negedge CLK, 0:0:0, 0, notifier);
        $width (negedge RESET_B, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
