// rotlay_sc__wckdrv_1: write word-clock driver of the register file, an integrated clock
// gate with both output rails: WE passes into an enable latch while CLK = 0 and is held
// while CLK = 1; WCK = CLK & enable, WCK_B = !WCK.  WE must be stable around the rising
// edge of CLK (setup/hold), so that WCK is a whole clock pulse or none.
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// A setup or hold violation (`notifier`) makes the latched enable 'x.
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

// The enable latch: EN = WE while CLK = 0, held while CLK = 1.
primitive rotlay_sc__wckdrv_1__udp (EN, WE, CLK, NOTIFIER);
    output EN;
    input  WE, CLK, NOTIFIER;
    reg    EN;
    table
    //  WE CLK  N  : EN : EN+
        0   0   ?  : ?  : 0;
        1   0   ?  : ?  : 1;
        ?   1   ?  : ?  : -;
        0   x   ?  : 0  : 0;
        1   x   ?  : 1  : 1;
        *   1   ?  : ?  : -;
        ?   ?   *  : ?  : x;
    endtable
endprimitive

`celldefine
module rotlay_sc__wckdrv_1 (
    WCK,
    WCK_B,
    CLK,
    WE
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);

    output WCK;
    output WCK_B;
    input  CLK;
    input  WE;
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
    wire en;

    rotlay_sc__wckdrv_1__udp lat0 (en, WE, CLK, notifier);
    and  and0  (WCK, CLK, en);
    nand nand0 (WCK_B, CLK, en);

    specify
        (CLK => WCK) = (0:0:0, 0:0:0);
        (CLK => WCK_B) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge WE, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge WE, 0:0:0, 0:0:0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
