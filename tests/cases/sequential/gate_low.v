// A latch open while G_N = 0 (closing at the rising edge of G_N): a case for
// flow/func/sequence.py's model_clock (the reference is the first $setuphold's).
`timescale 1ns/1ps
module gate_low (Q, D, G_N);
    output Q;
    input  D, G_N;
    reg notifier;
    reg q;
    always @* if (!G_N) q = D;
    assign Q = q;
    specify
        (D => Q) = (0:0:0, 0:0:0);
        $setuphold (posedge G_N, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge G_N, negedge D, 0:0:0, 0:0:0, notifier);
    endspecify
endmodule

// No timing check: combinational for model_clock.
module plain (Y, A);
    output Y;
    input  A;
    assign Y = ~A;
endmodule
