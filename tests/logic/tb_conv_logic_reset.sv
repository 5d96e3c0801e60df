`timescale 1ns/1ps

module tb_conv_logic_reset;

    localparam realtime PERIOD = 10us;
    localparam realtime DECISION = 100ns;
    localparam int WATCHDOG_CYCLES = 100;

    logic clk;
    logic rstn;
    logic start;
    logic [1:0] nsel;
    logic b;
    logic [15:0] result;
    logic done, rsti, conv;

    int unknowns = 0;
    int edges = 0;
    logic armed = 1'b0;
    logic running = 1'b0;

    conv_logic dut (.*);

    task automatic check(input string where);
        if ($isunknown({result, done, rsti, conv})) begin
            unknowns++;
            $display("unknown output at %t, %s: result %b done %b rsti %b conv %b", $time, where, result, done,
                     rsti, conv);
        end
    endtask

    // watchdog
    always @(negedge clk) begin
        edges++;
        if (edges > WATCHDOG_CYCLES)
            $fatal(1, "timeout after %0d clock cycles", WATCHDOG_CYCLES);
    end

    // from reset on, at every change and at both clock edges
    always @(result, done, rsti, conv)
        if (armed)
            check("on a change");
    always @(clk)
        if (armed) begin
            #1ns;
            check("after a clock edge");
        end

    always begin
        wait (running);
        #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        $timeformat(-6, 3, " us", 0);

        // inputs unknown or floating before reset
        clk = 1'bz;
        rstn = 1'bx;
        start = 1'bx;
        nsel = 2'bzx;
        b = 1'bz;
        #3us;

        // reset with the other inputs still unknown, then the clock, still in reset
        rstn = 1'b0;
        armed = 1'b1;
        #1ns;
        check("at reset");
        #2us;
        clk = 1'b0;
        running = 1'b1;
        repeat (2) @(negedge clk);
        #1us;
        check("in reset");

        // release with b and nsel still unknown; the idle logic must not take them
        @(posedge clk);
        #DECISION;
        start = 1'b0;
        #3us;
        rstn = 1'b1;
        repeat (3) @(negedge clk);

        // one conversion of 32 cycles; b stays unknown through e0, which takes no bit
        @(posedge clk);
        #DECISION;
        start = 1'b1;
        nsel = 2'd0;
        for (int k = 1; k <= 32; k++) begin
            @(posedge clk);
            #DECISION;
            start = 1'b0;
            nsel = 2'bxz;
            b = k % 3 == 1;
        end
        @(negedge clk);
        #1ns;
        if (done !== 1'b1 || conv !== 1'b0) begin
            unknowns++;
            $display("no conversion ran, so the outputs are unproved: done %b conv %b after 33 falling edges", done,
                     conv);
        end

        // idle after done, inputs floating again
        b = 1'bz;
        start = 1'b0;
        repeat (3) @(negedge clk);
        #1us;
        check("at the end");
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
