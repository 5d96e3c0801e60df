`timescale 1ns/1ps

module tb_conv_logic;

    localparam realtime PERIOD = 10us;
    // the comparator's decision follows the rising edge of CLK by this much
    localparam realtime DECISION = 100ns;
    localparam int MAX_CYCLES = 256;
    localparam int WATCHDOG_CYCLES = 20000;

    logic clk = 1'b0;
    logic rstn;
    logic start = 1'b0;
    logic [1:0] nsel = 2'd0;
    logic b = 1'b0;
    logic [15:0] result;
    logic done, rsti, conv;
    logic [18:0] dout;

    int failures = 0;
    int edges = 0;
    int expected_length = 0;
    realtime conv_rise;

    conv_logic dut (.*);
    conv_logic_cosim wrapper (.din({clk, rstn, start, nsel, b}), .dout(dout));

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("failure at %t: %s", $time, what);
    endtask

    task automatic expect_state(input logic want_conv, want_rsti, want_done, input string where);
        if (conv !== want_conv || rsti !== want_rsti || done !== want_done)
            fail($sformatf("%s: conv rsti done = %b %b %b, expected %b %b %b", where, conv, rsti, done,
                           want_conv, want_rsti, want_done));
    endtask

    task automatic expect_result(input int code, input string where);
        if (result !== 16'(code))
            fail($sformatf("%s: result %0d, expected %0d", where, result, code));
    endtask

    // watchdog
    always @(negedge clk) begin
        edges++;
        if (edges > WATCHDOG_CYCLES)
            $fatal(1, "timeout after %0d clock cycles", WATCHDOG_CYCLES);
    end

    // wrapper order
    always @(negedge clk) begin
        #1ns;
        if (dout !== {result, done, rsti, conv})
            fail($sformatf("wrapper dout %b against %b", dout, {result, done, rsti, conv}));
    end

    // outputs move only on a falling edge of clk or by reset
    always @(result, done, rsti, conv)
        if (rstn === 1'b1 && clk !== 1'b0)
            fail("an output moved while clk was high");

    // conversion length
    always @(posedge conv) conv_rise = $realtime;
    always @(negedge conv)
        if (rstn === 1'b1 && expected_length != 0 && $rtoi(($realtime - conv_rise) / PERIOD + 0.5) != expected_length)
            fail($sformatf("conv high for %0.2f cycles, expected %0d", ($realtime - conv_rise) / PERIOD,
                           expected_length));

    // idle cycles, in which done and result hold
    task automatic idle(input int cycles, input logic want_done, input int code, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #DECISION;
            start = 1'b0;
            b = $urandom;
            nsel = $urandom;
            @(negedge clk);
            #1ns;
            expect_state(1'b0, 1'b1, want_done, {where, ", idle"});
            expect_result(code, {where, ", idle"});
        end
    endtask

    // one conversion; start_mode 1 holds start high throughout, 2 raises it at random, and both move nsel;
    // a cut returns after that many cycles, with the conversion still running
    task automatic convert(input logic [1:0] select, input logic [MAX_CYCLES-1:0] bits, input int code,
                           input int start_mode, input string name, input int cut = 0);
        int cycles = 32 << select;
        int held = result;
        @(posedge clk);
        #DECISION;
        start = 1'b1;
        nsel = select;
        b = $urandom;
        expected_length = cycles;
        @(negedge clk);
        #1ns;
        expect_state(1'b1, 1'b1, 1'b0, {name, ", e0"});
        expect_result(held, {name, ", e0"});
        for (int k = 1; k <= cycles; k++) begin
            @(posedge clk);
            #DECISION;
            b = bits[k-1];
            start = start_mode == 1 || start_mode == 2 && $urandom_range(3) == 0;
            nsel = start_mode == 0 ? select : 2'($urandom);
            @(negedge clk);
            #1ns;
            if (k == cut)
                return;
            if (k < cycles) begin
                expect_state(1'b1, 1'b0, 1'b0, $sformatf("%s, e%0d", name, k));
                expect_result(held, $sformatf("%s, e%0d", name, k));
            end else begin
                expect_state(1'b0, 1'b1, 1'b1, $sformatf("%s, e%0d", name, k));
                expect_result(code, name);
            end
        end
    endtask

    // reset between falling edges, checked before any edge comes
    task automatic reset_now(input string where);
        @(posedge clk);
        #2us;
        rstn = 1'b0;
        expected_length = 0;
        #1ns;
        expect_state(1'b0, 1'b1, 1'b0, {where, ", in reset"});
        expect_result(0, {where, ", in reset"});
        start = 1'b1;
        repeat (2) begin
            @(negedge clk);
            #1ns;
            expect_state(1'b0, 1'b1, 1'b0, {where, ", reset held"});
            expect_result(0, {where, ", reset held"});
        end
        @(posedge clk);
        #3us;
        start = 1'b0;
        rstn = 1'b1;
    endtask

    // cases of the ideal loop
    string path, line, text;
    int file, found, count;
    int case_nsel, case_cycles, case_code;
    real case_mu, case_vout, case_vbe1;
    logic [MAX_CYCLES-1:0] case_bits [$];
    logic [1:0] case_select [$];
    int case_codes [$];
    string case_names [$];

    task automatic read_cases();
        logic [MAX_CYCLES-1:0] bits;
        logic bad;
        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/conv_logic_cases.txt";
        file = $fopen(path, "r");
        if (file == 0) begin
            fail({"cannot open ", path});
            return;
        end
        while ($fgets(line, file) > 0) begin
            bits = '0;
            bad = 1'b0;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            found = $sscanf(line, "%d %d %d %f %f %f %s", case_nsel, case_cycles, case_code, case_mu, case_vout,
                            case_vbe1, text);
            if (found != 7 || case_nsel < 0 || case_nsel > 3 || case_cycles != 32 << case_nsel
                    || text.len() != case_cycles) begin
                fail({"garbled case: ", line});
                continue;
            end
            for (int k = 0; k < case_cycles; k++) begin
                if (text[k] == "1")
                    bits[k] = 1'b1;
                else if (text[k] != "0")
                    bad = 1'b1;
            end
            if (bad) begin
                fail({"garbled bits: ", line});
                continue;
            end
            case_bits.push_back(bits);
            case_select.push_back(2'(case_nsel));
            case_codes.push_back(case_code);
            case_names.push_back($sformatf("case %0d (nsel %0d, mu %0.4f)", case_codes.size(), case_nsel,
                                           case_mu));
        end
        $fclose(file);
        if (case_codes.size() == 0)
            fail({"no cases in ", path});
        else
            $display("%0d cases from %s", case_codes.size(), path);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        rstn = 1'b0;
        read_cases();

        // out of reset
        #(2.3 * PERIOD);
        expect_state(1'b0, 1'b1, 1'b0, "in reset");
        expect_result(0, "in reset");
        rstn = 1'b1;
        idle(3, 1'b0, 0, "after reset");

        // patterns at the ends of the range
        convert(2'd3, {MAX_CYCLES{1'b1}}, 32896, 0, "all ones, 256");
        idle(2, 1'b1, 32896, "all ones, 256");
        convert(2'd0, {MAX_CYCLES{1'b1}}, 528, 0, "all ones, 32");
        convert(2'd3, '0, 0, 0, "all zeros, 256");
        convert(2'd3, MAX_CYCLES'(1), 256, 0, "first bit only, 256");
        convert(2'd3, {1'b1, {(MAX_CYCLES - 1){1'b0}}}, 1, 0, "last bit only, 256");
        convert(2'd2, MAX_CYCLES'(1) << 127, 1, 0, "last bit only, 128");
        convert(2'd1, MAX_CYCLES'(1) << 1, 63, 0, "second bit only, 64");

        // every case, back to back or with idle cycles between, start quiet, held or random
        for (int i = 0; i < case_codes.size(); i++) begin
            idle(i % 3, 1'b1, result, case_names[i]);
            convert(case_select[i], case_bits[i], case_codes[i], (i / 3) % 3, case_names[i]);
        end

        // reset in the middle of a conversion
        convert(2'd3, case_bits[case_bits.size() - 1], 0, 0, "cut by reset", 100);
        reset_now("mid-conversion");
        idle(2, 1'b0, 0, "after mid-conversion reset");
        convert(case_select[0], case_bits[0], case_codes[0], 0, {case_names[0], ", after reset"});

        // reset with a result held
        reset_now("after done");
        idle(2, 1'b0, 0, "after the reset that follows done");
        convert(case_select[1], case_bits[1], case_codes[1], 1, {case_names[1], ", after reset"});
        idle(2, 1'b1, case_codes[1], "end");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
