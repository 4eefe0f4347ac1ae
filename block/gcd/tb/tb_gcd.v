// Bench of the routed gcd against ORFS's RTL (block/gcd/run, step sim).
// Both are driven by the same inputs in one simulation: `gcd` is the RTL as it lies in
// $FLOW_HOME/designs/src/gcd, `gcd_routed` the routed netlist with its top renamed.  After
// reset, every output of the two must be equal (0/1, no x) at every cycle, and every result
// taken by the bench must be the greatest common divisor of the request (computed here by
// Euclid's remainder method, not the design's subtraction).  Requests follow the val/rdy
// handshake: a request is held until taken; the response side is stalled at random.
// Prints "PASS tb_gcd: ..." or "FAIL tb_gcd: ..." as its first verdict line.
`timescale 1ns/1ps
`default_nettype none
module tb_gcd;
    localparam integer NREQ = 400;          // requests
    localparam integer MAX_CYCLES = 200000;
    reg clk = 0, reset = 1, req_val = 0, resp_rdy = 0;
    reg [31:0] req_msg = 0;
    wire req_rdy_r, resp_val_r, req_rdy_g, resp_val_g;
    wire [15:0] resp_msg_r, resp_msg_g;

    gcd rtl (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy_r), .req_val(req_val), .reset(reset),
             .resp_msg(resp_msg_r), .resp_rdy(resp_rdy), .resp_val(resp_val_r));
    gcd_routed dut (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy_g), .req_val(req_val), .reset(reset),
                    .resp_msg(resp_msg_g), .resp_rdy(resp_rdy), .resp_val(resp_val_g));

    always #5 clk = ~clk;

    function [15:0] euclid(input [15:0] a, input [15:0] b);
        reg [15:0] x, y, t;
        begin
            x = a; y = b;
            while (y != 0) begin t = x % y; x = y; y = t; end
            euclid = x;
        end
    endfunction

    // an operand: mostly full 16-bit values, sometimes narrow ones, zero and one
    function [15:0] operand(input integer r);
        integer w;
        begin
            w = r % 8;
            if (w == 0) operand = 16'd0;
            else if (w == 1) operand = 16'd1 + ($random & 16'h7);
            else if (w < 4) operand = $random & 16'h00ff;
            else operand = $random;
        end
    endfunction

    integer cycles = 0, compared = 0, sent = 0, got = 0, errors = 0, seed_dummy;
    reg [15:0] want [0:NREQ];
    reg [15:0] a, b;
    reg pending;       // a request is offered and not yet taken

    initial begin
        seed_dummy = 32'h6cd; seed_dummy = $random(seed_dummy);   // a fixed seed: the same run every time
        pending = 0;
        repeat (3) @(posedge clk);
        #1 reset = 0;
        while (got < NREQ && cycles < MAX_CYCLES && errors < 10) begin
            // inputs change 1 ns after the rising edge
            if (!pending && sent < NREQ && ($random & 3) != 0) begin
                a = operand($random & 32'h7fffffff); b = operand($random & 32'h7fffffff);
                // keep the subtraction count small enough for the bench's cycle budget
                if (b != 0 && a / b > 300) b = a / 300 + 1;
                if (a != 0 && b / a > 300) a = b / 300 + 1;
                req_msg = {a, b}; req_val = 1; want[sent] = euclid(a, b); pending = 1;
            end
            resp_rdy = ($random & 3) != 0;
            @(negedge clk);
            compared = compared + 1;
            if ({req_rdy_g, resp_val_g, resp_msg_g} !== {req_rdy_r, resp_val_r, resp_msg_r}) begin
                errors = errors + 1;
                $display("MISMATCH cycle %0d: routed req_rdy %b resp_val %b resp_msg %h, RTL %b %b %h", cycles,
                         req_rdy_g, resp_val_g, resp_msg_g, req_rdy_r, resp_val_r, resp_msg_r);
            end
            // the handshakes of the coming edge, seen before it
            if (resp_val_r === 1'b1 && resp_rdy) begin
                if (resp_msg_r !== want[got]) begin
                    errors = errors + 1;
                    $display("WRONG result %0d: %0d, want %0d", got, resp_msg_r, want[got]);
                end
                got = got + 1;
            end
            if (pending && req_rdy_r === 1'b1) begin pending = 0; sent = sent + 1; end
            @(posedge clk);
            cycles = cycles + 1;
            #1;
            if (!pending) req_val = 0;
        end
        if (errors == 0 && got == NREQ)
            $display("PASS tb_gcd: %0d results right, routed netlist equal to the RTL at all %0d cycles", got, compared);
        else if (errors == 0)
            $display("FAIL tb_gcd: only %0d of %0d results in %0d cycles", got, NREQ, cycles);
        else
            $display("FAIL tb_gcd: %0d mismatches or wrong results (first above), %0d results, %0d cycles", errors, got, compared);
        $finish;
    end
endmodule
`default_nettype wire
