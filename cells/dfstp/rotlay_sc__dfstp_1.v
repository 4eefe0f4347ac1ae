// rotlay_sc__dfstp_1: positive-edge D flip-flop with an active-low asynchronous set: Q takes D
// at the rising edge of CLK while SET_B = 1; SET_B = 0 sets Q at once, whatever CLK does, and
// Q stays 1 until the first rising edge after the release (the kit's dfstp function).
// Q is 'x until the first edge or set.
// Functional model, written from the cell's description, not derived from its layout (library rotlay_sc).
// A timing violation (the specify block's checks toggle `notifier`) makes Q 'x, unless the
// set holds it at 1.
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// SET_B = 0 gives Q+ = 1 (a level row: it wins over every edge row); else Q+ = D at a rising
// CLK edge.  Where CLK or SET_B goes to or from 'x, Q is kept only where every outcome agrees
// (D equal to Q, or Q already 1); any notifier change makes Q 'x.
primitive rotlay_sc__dfstp_1__udp (Q, D, CLK, SET_B, NOTIFIER);
    output Q;
    input  D, CLK, SET_B, NOTIFIER;
    reg    Q;
    table
    //  D  CLK   S   N  : Q : Q+
        ?   ?    0   ?  : ? : 1;
        1  (01)  ?   ?  : ? : 1;
        0  (01)  1   ?  : ? : 0;
        1  (0x)  ?   ?  : 1 : 1;
        0  (0x)  1   ?  : 0 : 0;
        1  (x1)  ?   ?  : 1 : 1;
        0  (x1)  1   ?  : 0 : 0;
        ?  (?0)  1   ?  : ? : -;
        ?  (?0)  x   ?  : 1 : 1;
        ?  (1x)  1   ?  : ? : -;
        ?  (1x)  x   ?  : 1 : 1;
        *   ?    1   ?  : ? : -;
        *   ?    x   ?  : 1 : 1;
        ?   b  (?1)  ?  : ? : -;
        ?   b  (?x)  ?  : 1 : 1;
        ?   ?    ?   *  : ? : x;
    endtable
endprimitive

`celldefine
module rotlay_sc__dfstp_1 (
    Q,
    CLK,
    D,
    SET_B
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
    input  SET_B;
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

    rotlay_sc__dfstp_1__udp ff0 (Q, D, CLK, SET_B, notifier);

    // D's setup and hold matter only while the set is released (as the kit's cond0)
    specify
        (posedge CLK => (Q +: D)) = (0:0:0, 0:0:0);
        (negedge SET_B => (Q -: SET_B)) = (0:0:0);
        $setuphold (posedge CLK &&& SET_B, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK &&& SET_B, negedge D, 0:0:0, 0:0:0, notifier);
        $recrem (posedge SET_B, posedge CLK, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 0:0:0, 0, notifier);
        $width (negedge CLK, 0:0:0, 0, notifier);
        $width (negedge SET_B, 0:0:0, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
