// prio_encoder: match vector to first-match address
`timescale 1ns / 1ps

module prio_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,
    input  logic [15:0] match,
    output logic [3:0]  addr,
    output logic        valid
);

    logic [3:0] first;
    logic       any;

    // lowest index wins
    always_comb begin
        first = 4'd0;
        any = 1'b0;
        for (int index = 15; index >= 0; index--) begin
            if (match[index]) begin
                first = 4'(index);
                any = 1'b1;
            end
        end
    end

    // The search flag is registered beside the match vector, so a write or idle cycle, after which
    // the MLSA latches still hold the last search's decisions, leaves valid low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr <= 4'd0;
            valid <= 1'b0;
        end else begin
            addr <= (search && any) ? first : 4'd0;
            valid <= search && any;
        end
    end

endmodule
