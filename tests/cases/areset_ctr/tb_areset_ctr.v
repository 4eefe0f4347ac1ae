// Bench of the routed areset_ctr against its RTL (block/gcd/run --design tests/cases/areset_ctr,
// step sim).  Both take the same inputs in one simulation: `areset_ctr` is the RTL,
// `areset_ctr_routed` the routed netlist with its top renamed.  Every cycle the synchronous
// inputs change 1 ns after the rising edge; between the edges the bench asserts and releases
// rst_n and set_n at random, with the clock high and with it low, each held for part of a
// cycle or across one or more rising edges, released 3 ns from an edge (a fixed seed: the same
// run every time).  Every output of the two must be equal (0/1, no x) 1 ns after every
// change of any input and before every rising edge; the bench also checks that an asserted
// reset has cleared cnt and an asserted set has set mask, and that each kind of event (reset
// and set, asserted and released, with the clock high and low) happened at least 20 times.
// Prints "PASS tb_areset_ctr: ..." or "FAIL tb_areset_ctr: ..." as its first verdict line.
`timescale 1ns/1ps
`default_nettype none
module tb_areset_ctr;
    localparam integer NCYC = 3000;
    reg clk = 0, rst_n = 0, set_n = 0, en = 0, ld = 0;
    reg [7:0] d = 0;
    wire [7:0] cnt_r, mask_r, cnt_g, mask_g;
    wire par_r, par_g;

    areset_ctr rtl (.clk(clk), .rst_n(rst_n), .set_n(set_n), .en(en), .ld(ld), .d(d),
                    .cnt(cnt_r), .mask(mask_r), .par(par_r));
    areset_ctr_routed dut (.clk(clk), .rst_n(rst_n), .set_n(set_n), .en(en), .ld(ld), .d(d),
                           .cnt(cnt_g), .mask(mask_g), .par(par_g));

    integer errors = 0, compared = 0, cyc = 0, seed_dummy;
    // events: [0] reset asserted clk high, [1] clk low, [2] reset released clk high, [3] low,
    // [4..7] the same for set
    integer ev [0:7];
    integer k;

    task compare(input [8*24-1:0] where);
        begin
            compared = compared + 1;
            if ({cnt_g, mask_g, par_g} !== {cnt_r, mask_r, par_r} || ^{cnt_g, mask_g, par_g} === 1'bx) begin
                errors = errors + 1;
                if (errors <= 5)
                    $display("mismatch at %0t (%0s): rtl cnt %h mask %h par %b, routed cnt %h mask %h par %b",
                             $time, where, cnt_r, mask_r, par_r, cnt_g, mask_g, par_g);
            end
        end
    endtask

    // the asynchronous pins at a time 3 ns from a clock edge (high phase: 3 ns after the
    // rising edge; low phase: 3 ns after the falling one), changed at random
    task async_step(input high);
        integer r;
        begin
            r = $random & 15;
            if (!rst_n && r < 6) begin rst_n = 1; ev[high ? 2 : 3] = ev[high ? 2 : 3] + 1; end
            else if (rst_n && r == 6) begin rst_n = 0; ev[high ? 0 : 1] = ev[high ? 0 : 1] + 1; end
            if (!set_n && (r == 7 || r == 8 || r == 9 || r == 10 || r == 11 || r == 12)) begin
                set_n = 1; ev[high ? 6 : 7] = ev[high ? 6 : 7] + 1;
            end else if (set_n && r == 13) begin set_n = 0; ev[high ? 4 : 5] = ev[high ? 4 : 5] + 1; end
            #1;
            compare("after an async step");
            if (!rst_n && cnt_g !== 8'd0) begin
                errors = errors + 1;
                if (errors <= 5) $display("reset asserted at %0t but routed cnt = %h", $time, cnt_g);
            end
            if (!set_n && mask_g !== 8'hff) begin
                errors = errors + 1;
                if (errors <= 5) $display("set asserted at %0t but routed mask = %h", $time, mask_g);
            end
        end
    endtask

    always #5 clk = ~clk;

    initial begin
        for (k = 0; k < 8; k = k + 1) ev[k] = 0;
        seed_dummy = 32'h25a; seed_dummy = $random(seed_dummy);   // a fixed seed
        // both asserted from the start: every register has a defined value
        #12 rst_n = 1; set_n = 1;
        for (cyc = 0; cyc < NCYC && errors < 10; cyc = cyc + 1) begin
            @(posedge clk);
            #1;
            compare("after the rising edge");
            en = ($random & 3) != 0;
            ld = ($random & 7) == 0;
            d = $random;
            #1 compare("after the inputs");
            #1 async_step(1);          // 3 ns after the rising edge: clock high
            @(negedge clk);
            #3 async_step(0);          // 3 ns after the falling edge: clock low
            #1 compare("before the rising edge");
        end
        for (k = 0; k < 8; k = k + 1)
            if (ev[k] < 20) begin
                errors = errors + 1;
                $display("event kind %0d happened %0d times (20 wanted)", k, ev[k]);
            end
        if (errors == 0)
            $display("PASS tb_areset_ctr: %0d cycles, %0d comparisons equal; resets asserted %0d/%0d and released %0d/%0d, sets asserted %0d/%0d and released %0d/%0d (clock high/low)",
                     cyc, compared, ev[0], ev[1], ev[2], ev[3], ev[4], ev[5], ev[6], ev[7]);
        else
            $display("FAIL tb_areset_ctr: %0d errors in %0d comparisons over %0d cycles", errors, compared, cyc);
        $finish;
    end
endmodule
`default_nettype wire
