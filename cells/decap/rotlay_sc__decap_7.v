// rotlay_sc__decap_7: decoupling capacitor, 7 sites: MOS capacitors between the supplies, no logic.
// Functional model, written by hand from docs/leaves.md (library rotlay_sc).
// Power pins are ports only under `ifdef USE_POWER_PINS (as in the kit's models).

`timescale 1ns/1ps
`default_nettype none

`celldefine
module rotlay_sc__decap_7 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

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
endmodule
`endcelldefine

`default_nettype wire
