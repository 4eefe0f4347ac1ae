// areset_ctr: a small design of our own with asynchronously reset and set registers, for the
// test that such RTL synthesises onto rotlay_sd alone, routes and simulates equal to itself
// (issue 25; block/gcd/run --design tests/cases/areset_ctr, gate stage areset).
//   cnt:  an 8-bit counter with load, cleared while rst_n = 0 (registers with an asynchronous
//         reset: the library's dfrtp_1);
//   mask: an 8-bit shift register fed from the counter, set to all ones while set_n = 0
//         (asynchronous set: dfstp_1);
//   par:  the parity of cnt & mask (logic between the two kinds of register).
`default_nettype none
module areset_ctr (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       set_n,
    input  wire       en,
    input  wire       ld,
    input  wire [7:0] d,
    output reg  [7:0] cnt,
    output reg  [7:0] mask,
    output wire       par
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)   cnt <= 8'd0;
        else if (ld)  cnt <= d;
        else if (en)  cnt <= cnt + 8'd1;

    always @(posedge clk or negedge set_n)
        if (!set_n)   mask <= 8'hff;
        else          mask <= {mask[6:0], mask[7] ^ cnt[0]};

    assign par = ^(cnt & mask);
endmodule
`default_nettype wire
