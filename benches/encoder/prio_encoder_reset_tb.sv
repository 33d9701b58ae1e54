// Priority encoder reset test
`timescale 1ns / 1ps

module prio_encoder_reset_tb;

    localparam real PERIOD = 4.0;
    localparam int CYCLE_LIMIT = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        search = 1'bx;
    logic [15:0] match = 16'hxxxx;
    logic [3:0]  addr;
    logic        valid;

    int reset_failures = 0;
    int checks = 0;
    int edges = 0;
    integer seed = 4099;

    `include "reference.svh"

    prio_encoder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Stop a test that has lost its way after a fixed number of cycles.
    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT)
            $fatal(1, "no end after %0d clock cycles", CYCLE_LIMIT);
    end

    // count an unknown or wrong output
    task automatic expect_outputs(input logic [4:0] expected, input string what);
        checks++;
        if (valid !== expected[4] || addr !== expected[3:0]) begin
            reset_failures++;
            if (reset_failures <= 20)
                $display("FAIL %s at %0t: addr %b valid %b, expected addr %b valid %b",
                         what, $time, addr, valid, expected[3:0], expected[4]);
        end
    endtask

    task automatic check_edges(input int count, input logic [4:0] expected, input string what);
        repeat (count) begin
            @(posedge clk);
            #1;
            expect_outputs(expected, what);
        end
    endtask

    // The MLSA latches have no reset, so match stays unknown until the first search decides it.
    task automatic reset_with_unknown_match(input string phase);
        int earlier;
        earlier = reset_failures;

        // assert between edges, with the controller's search unknown too
        @(negedge clk);
        search = 1'bx;
        match = 16'hxxxx;
        #0.5;
        rst_n = 1'b0;
        #0.2;
        expect_outputs(5'd0, {phase, ": reset asserted"});
        check_edges(3, 5'd0, {phase, ": during reset"});

        // release with the controller idle and the latches still unknown
        @(negedge clk);
        search = 1'b0;
        #0.5;
        rst_n = 1'b1;
        #0.2;
        expect_outputs(5'd0, {phase, ": reset released"});
        check_edges(4, 5'd0, {phase, ": idle with match unknown"});

        $display("%-16s %0d failures", phase, reset_failures - earlier);
    endtask

    // search, then check the captured result
    task automatic search_cycle(input logic do_search, input logic [15:0] vector);
        @(negedge clk);
        search = do_search;
        match = vector;
        @(posedge clk);
        #1;
        expect_outputs(expected_outputs(do_search, vector),
                       $sformatf("search %b match %h", do_search, vector));
    endtask

    initial
        $timeformat(-9, 1, " ns", 0);

    initial begin
        int earlier;

        // power-up: run the clock before any reset
        repeat (3) @(posedge clk);
        reset_with_unknown_match("power-up");

        earlier = reset_failures;
        search_cycle(1'b1, 16'h0200);
        search_cycle(1'b0, 16'h0200);
        for (int count = 0; count < 32; count++)
            search_cycle(({$random(seed)} % 4) != 0, 16'($random(seed)));
        search_cycle(1'b1, 16'h0040);
        $display("%-16s %0d failures", "first searches", reset_failures - earlier);

        reset_with_unknown_match("second reset");

        earlier = reset_failures;
        search_cycle(1'b1, 16'h8000);
        search_cycle(1'b1, 16'h0000);
        search_cycle(1'b0, 16'h0001);
        $display("%-16s %0d failures", "after reset", reset_failures - earlier);

        $display("%0d checks over %0d clock edges", checks, edges);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
