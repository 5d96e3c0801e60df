`timescale 1ns/1ps

module conv_logic (
    input  logic        clk,
    input  logic        rstn,
    input  logic        start,
    input  logic [1:0]  nsel,
    input  logic        b,
    output logic [15:0] result,
    output logic        done,
    output logic        rsti,
    output logic        conv
);

    // the comparator decides just after CLK rises, so every register takes its bit on the falling edge

    logic [1:0]  length;
    logic [7:0]  count;
    logic [8:0]  acc1;
    logic [15:0] acc2;

    // sums of the cycle
    logic [8:0]  acc1_next;
    logic [15:0] acc2_next;
    logic [7:0]  last;

    assign acc1_next = acc1 + 9'(b);
    assign acc2_next = acc2 + 16'(acc1_next);
    assign last = 8'((9'd32 << length) - 9'd1);

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            length <= '0;
            count  <= '0;
            acc1   <= '0;
            acc2   <= '0;
            result <= '0;
            done   <= 1'b0;
            rsti   <= 1'b1;
            conv   <= 1'b0;
        end else if (!conv) begin
            if (start) begin
                length <= nsel;
                count  <= '0;
                acc1   <= '0;
                acc2   <= '0;
                done   <= 1'b0;
                conv   <= 1'b1;
            end
        end else begin
            acc1  <= acc1_next;
            acc2  <= acc2_next;
            count <= count + 8'd1;
            rsti  <= 1'b0;
            if (count == last) begin
                result <= acc2_next;
                done   <= 1'b1;
                rsti   <= 1'b1;
                conv   <= 1'b0;
            end
        end
    end

endmodule
