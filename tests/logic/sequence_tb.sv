// ---------------------------------------------------------------- sequence_tb.sv
// Self-checking cycle test of the sequencer and counter

`timescale 1ns / 1ps

module sequence_tb;

    localparam real PERIOD = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] len = 2'd3;
    logic       q = 1'b0;
    logic       rowrst, rowtx, az, sin, int_rst, conv, half, done;
    logic [9:0] d;

    int errors = 0;
    int cycle = 0;
    int length = 16;
    int expected_count = 0;
    int pattern = 0;
    int conversions = 0;

    column_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic expect_bit(input string name, input logic value, input logic wanted);
        if (value !== wanted) begin
            errors++;
            $display("cycle %0d: %s is %b, expected %b", cycle, name, value, wanted);
        end
    endtask

    // ---------------------------------------------------------------- q stimulus
    // pattern 0: alternate, 1: always 1, 2: always 0, 3: one in three

    function automatic logic decision(input int at);
        case (pattern)
            0: return at % 2;
            1: return 1'b1;
            2: return 1'b0;
            default: return at % 3 == 0;
        endcase
    endfunction

    // ---------------------------------------------------------------- reference cycle count

    always @(posedge clk) begin
        if (cycle == 0 && start && rst_n)
            cycle <= 1;
        else if (cycle == 14 + length)
            cycle <= start ? 1 : 0;
        else if (cycle != 0)
            cycle <= cycle + 1;
    end

    always @(negedge clk) begin
        if (cycle == 1)
            expected_count = 0;
        q <= decision(cycle + 1);
        if (cycle > 13 && cycle <= 13 + length && q && expected_count < 1023)
            expected_count++;
    end

    // ---------------------------------------------------------------- checks after each edge

    always @(posedge clk) begin
        #5;
        if (rst_n) begin
            expect_bit("rowrst", rowrst, cycle >= 1 && cycle <= 3);
            expect_bit("rowtx", rowtx, cycle >= 6 && cycle <= 10);
            expect_bit("conv", conv, cycle >= 13 && cycle <= 13 + length);
            expect_bit("half", half, cycle == 13);
            expect_bit("done", done, cycle == 14 + length);
            if (cycle >= 1 && cycle <= 12)
                expect_bit("int_rst", int_rst, 1'b1);
            if (cycle >= 13)
                expect_bit("int_rst", int_rst, 1'b0);
            if (cycle == 14 + length) begin
                conversions++;
                if (d !== expected_count[9:0]) begin
                    errors++;
                    $display("cycle %0d: d is %0d, expected %0d", cycle, d, expected_count);
                end
            end
        end
    end

    always @(negedge clk) begin
        #5;
        if (rst_n && cycle != 0) begin
            expect_bit("az", az, cycle >= 1 && cycle <= 4);
            expect_bit("sin", sin, cycle >= 1 && cycle <= 11);
        end
    end

    // ---------------------------------------------------------------- reset
    // Every output must be known while reset is held and after it ends.

    task automatic expect_known;
        if ($isunknown({rowrst, rowtx, az, sin, int_rst, conv, half, done, d})) begin
            errors++;
            $display("an output is unknown in reset: %b", {rowrst, rowtx, az, sin, int_rst, conv, half, done, d});
        end
    endtask

    task automatic run(input logic [1:0] code, input int cycles, input int stimulus);
        len = code;
        length = cycles;
        pattern = stimulus;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        len = ~code;
        wait (done);
        @(negedge clk);
        repeat (3) @(negedge clk);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        expect_known();
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_known();

        run(2'd3, 16, 0);
        run(2'd2, 64, 1);
        run(2'd2, 64, 2);
        run(2'd1, 256, 3);
        run(2'd0, 1024, 1);

        // back-to-back rows with start held high
        len = 2'd3;
        length = 16;
        pattern = 3;
        @(negedge clk) start = 1'b1;
        repeat (2 * 30) @(negedge clk);
        start = 1'b0;
        wait (cycle == 0);
        repeat (3) @(negedge clk);

        if (conversions != 7) begin
            errors++;
            $display("%0d conversions ended, expected 7", conversions);
        end
        if (errors == 0)
            $display("SEQUENCE PASS");
        else
            $display("SEQUENCE FAIL %0d errors", errors);
        $finish;
    end

endmodule
