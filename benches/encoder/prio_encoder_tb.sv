// Priority encoder testbench
`timescale 1ns / 1ps

module prio_encoder_tb;

    localparam real PERIOD = 4.0;
    localparam int RANDOM_VECTORS = 400;
    localparam int CYCLE_LIMIT = 5000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic [15:0] match = 16'd0;
    logic [3:0]  addr;
    logic        valid;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int checked_edges = 0;
    int group_failures;
    int group_cycles;
    integer seed = 1729;

    `include "reference.svh"

    prio_encoder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Stop a bench that has lost its way after a fixed number of cycles.
    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT)
            $fatal(1, "no end after %0d clock cycles", CYCLE_LIMIT);
    end

    // compare both outputs
    task automatic expect_outputs(input logic [4:0] expected, input string what);
        checks++;
        if (valid !== expected[4] || addr !== expected[3:0]) begin
            failures++;
            group_failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t: addr %b valid %b, expected addr %b valid %b",
                         what, $time, addr, valid, expected[3:0], expected[4]);
        end
    endtask

    // drive one cycle, check after its rising edge
    task automatic run_cycle(input logic do_search, input logic [15:0] vector);
        @(negedge clk);
        search = do_search;
        match = vector;
        @(posedge clk);
        #1;
        checked_edges++;
        group_cycles++;
        expect_outputs(expected_outputs(do_search, vector),
                       $sformatf("search %b match %h", do_search, vector));
    endtask

    task automatic start_group();
        group_failures = 0;
        group_cycles = 0;
    endtask

    task automatic end_group(input string name);
        $display("%-24s %5d cycles, %0d failures", name, group_cycles, group_failures);
    endtask

    // random vector whose lowest set bit is spread evenly over the 16 lines
    function automatic logic [15:0] spread_vector();
        logic [15:0] vector;
        int lowest;
        vector = $random(seed);
        lowest = {$random(seed)} % 16;
        vector = (vector & (16'hffff << lowest)) | (16'd1 << lowest);
        return vector;
    endfunction

    initial
        $timeformat(-9, 1, " ns", 0);

    initial begin
        logic [15:0] vector;
        logic do_search;

        // hold reset over two edges
        start_group();
        repeat (2) begin
            @(posedge clk);
            #1;
            checked_edges++;
            group_cycles++;
            expect_outputs(5'd0, "power-up reset");
        end
        #0.5;
        rst_n = 1'b1;
        end_group("reset");

        start_group();
        run_cycle(1'b1, 16'h0000);
        run_cycle(1'b1, 16'hffff);
        run_cycle(1'b1, 16'h0000);
        end_group("all zeros and all ones");

        start_group();
        for (int line = 0; line < 16; line++)
            run_cycle(1'b1, 16'd1 << line);
        end_group("one-hot");

        start_group();
        for (int low = 0; low < 16; low++)
            for (int high = low + 1; high < 16; high++)
                run_cycle(1'b1, (16'd1 << low) | (16'd1 << high));
        end_group("two-hot");

        // The MLSA latches keep the last decisions through a write or idle cycle, so the match
        // vector stays set here while search is low.
        start_group();
        for (int line = 0; line < 16; line++) begin
            vector = 16'd1 << line;
            run_cycle(1'b1, vector);
            run_cycle(1'b0, vector);
            run_cycle(1'b0, vector);
            run_cycle(1'b1, vector | 16'h8000);
            run_cycle(1'b0, 16'h0000);
        end
        end_group("search and idle");

        start_group();
        for (int count = 0; count < RANDOM_VECTORS; count++) begin
            vector = (count % 4 == 3) ? 16'($random(seed)) : spread_vector();
            do_search = ({$random(seed)} % 4) != 0;
            run_cycle(do_search, vector);
        end
        end_group("random");

        // assert reset between clock edges, with a search pending
        start_group();
        for (int trial = 0; trial < 4; trial++) begin
            run_cycle(1'b1, 16'h0100 << trial);
            @(posedge clk);
            #1;
            checked_edges++;
            group_cycles++;
            expect_outputs(expected_outputs(search, match), "cycle before reset");
            #0.5;
            rst_n = 1'b0;
            #0.2;
            expect_outputs(5'd0, "asynchronous reset");
            @(negedge clk);
            search = 1'b1;
            match = 16'h0030;
            repeat (2) begin
                @(posedge clk);
                #1;
                checked_edges++;
                group_cycles++;
                expect_outputs(5'd0, "search during reset");
            end
            // release away from the edge, then stay idle before the next search
            #0.5;
            rst_n = 1'b1;
            expect_outputs(5'd0, "reset release");
            run_cycle(1'b0, 16'h0030);
            run_cycle(1'b0, 16'h0030);
            run_cycle(1'b1, 16'h0030);
            run_cycle(1'b1, 16'h0000);
        end
        end_group("reset in a run");

        if (checked_edges != edges) begin
            $display("FAIL %0d clock edges passed unchecked", edges - checked_edges);
            failures += edges - checked_edges;
        end
        $display("%0d checks over %0d clock edges", checks, edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
