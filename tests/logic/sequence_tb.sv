// ---------------------------------------------------------------- sequence_tb.sv
// Self-checking cycle test of the sequencer and counter

`timescale 1ns / 1ps

module sequence_tb;

    int A = dut.AZ_OPEN;
    int S = dut.SIN_OPEN;
    int P = dut.SIN_OPEN + 1;

    real period = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] len = 2'd3;
    logic       slow_cds = 1'b0;
    logic       q = 1'b0;
    logic       rowrst, rowtx, az, sin, int_rst, conv, half, done, decision;
    logic [9:0] d;
    logic       q_sampled = 1'b0;

    int errors = 0;
    int conversions = 0;
    int pattern = 0;
    int clocks = 0;
    int length = 16;
    int row_length = 16;
    bit row_slow = 0;
    int cycle;
    bit first;
    int expected_count = 0;

    column_logic dut (.*);

    always begin
        #(period / 2) clk = ~clk;
    end

    task automatic expect_bit(input string name, input logic value, input logic wanted);
        if (value !== wanted) begin
            errors++;
            $display("%.1f ns, cycle %0d: %s is %b, expected %b", $realtime, cycle, name, value, wanted);
        end
    endtask

    // ---------------------------------------------------------------- q stimulus
    // pattern 0: alternate, 1: always 1, 2: always 0, 3: one in three

    function automatic logic next_q(input int at);
        case (pattern)
            0: return at % 2;
            1: return 1'b1;
            2: return 1'b0;
            default: return at % 3 == 0;
        endcase
    endfunction

    // ---------------------------------------------------------------- reference sequence
    // clocks counts the clocks of the row, 1 being the one after the edge that
    // sampled start. With slow_cds the first 2P clocks are P cycles of two clocks.

    always_comb begin
        if (clocks == 0) begin
            cycle = 0;
            first = 0;
        end else if (row_slow && clocks <= 2 * P) begin
            cycle = (clocks + 1) / 2;
            first = clocks % 2;
        end else begin
            cycle = row_slow ? clocks - P : clocks;
            first = 0;
        end
    end

    always @(posedge clk) begin
        if (rst_n && start && (clocks == 0 || cycle == P + 1 + row_length)) begin
            clocks <= 1;
            row_length <= length;
            row_slow <= slow_cds;
        end else if (cycle == P + 1 + row_length) begin
            clocks <= 0;
        end else if (clocks != 0) begin
            clocks <= clocks + 1;
        end
    end

    always @(negedge clk) begin
        if (cycle == 1)
            expected_count = 0;
        q_sampled = q;
        q <= next_q(cycle + 1);
        if (cycle > P && cycle <= P + row_length && q && expected_count < 1023)
            expected_count++;
    end

    // ---------------------------------------------------------------- checks after each edge

    always @(posedge clk) begin
        #5;
        if (rst_n) begin
            expect_bit("rowrst", rowrst, cycle >= 1 && cycle <= 3);
            expect_bit("rowtx", rowtx, cycle >= A + 1 && cycle <= A + 5);
            expect_bit("conv", conv, (cycle == P && !first) || (cycle > P && cycle <= P + row_length));
            expect_bit("half", half, cycle == P && !first);
            expect_bit("done", done, cycle == P + 1 + row_length);
            if (cycle >= 1)
                expect_bit("int_rst", int_rst, cycle < P || (cycle == P && first));
            if (cycle == P + 1 + row_length) begin
                conversions++;
                if (d !== expected_count[9:0]) begin
                    errors++;
                    $display("%.1f ns: d is %0d, expected %0d", $realtime, d, expected_count);
                end
            end
        end
    end

    always @(negedge clk) begin
        #5;
        if (rst_n) begin
            expect_bit("az", az, cycle < A || (cycle == A && first));
            expect_bit("sin", sin, cycle < S || (cycle == S && first));
            expect_bit("decision", decision, q_sampled);
        end
    end

    // ---------------------------------------------------------------- edge times
    // Times from the edge that sampled start, to compare the CDS timing of the
    // two settings.

    realtime row_start;
    realtime rowrst_fall, rowtx_rise, rowtx_fall, az_fall, sin_fall, conv_rise;

    always @(posedge clk)
        if (rst_n && start && (clocks == 0 || cycle == P + 1 + row_length))
            row_start = $realtime;
    always @(negedge rowrst) rowrst_fall = $realtime - row_start;
    always @(posedge rowtx)  rowtx_rise  = $realtime - row_start;
    always @(negedge rowtx)  rowtx_fall  = $realtime - row_start;
    always @(negedge az)     az_fall     = $realtime - row_start;
    always @(negedge sin)    sin_fall    = $realtime - row_start;
    always @(posedge conv)   conv_rise   = $realtime - row_start;

    task automatic expect_time(input string name, input realtime value, input realtime wanted);
        if (value < wanted - 0.01 || value > wanted + 0.01) begin
            errors++;
            $display("%s at %.2f ns from the start edge, expected %.2f ns", name, value, wanted);
        end
    endtask

    // ---------------------------------------------------------------- rows

    task automatic expect_known;
        if ($isunknown({rowrst, rowtx, az, sin, int_rst, conv, half, done, decision, d})) begin
            errors++;
            $display("an output is unknown in reset: %b", {rowrst, rowtx, az, sin, int_rst, conv, half, done, decision, d});
        end
    endtask

    task automatic run(input logic [1:0] code, input int cycles, input int stimulus, input logic slow);
        len = code;
        length = cycles;
        pattern = stimulus;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        len = ~code;
        slow_cds = ~slow;
        wait (done);
        @(negedge clk);
        repeat (3) @(negedge clk);
    endtask

    task automatic back_to_back(input logic slow, input int rows);
        len = 2'd3;
        length = 16;
        pattern = 3;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        repeat (rows) @(posedge done);
        @(negedge clk) start = 1'b0;
        wait (clocks == 0);
        repeat (3) @(negedge clk);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        expect_known();
        expect_bit("az in reset", az, 1'b1);
        expect_bit("sin in reset", sin, 1'b1);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_known();

        // 4 MHz, every length
        run(2'd3, 16, 0, 1'b0);
        run(2'd2, 64, 1, 1'b0);
        run(2'd2, 64, 2, 1'b0);
        run(2'd1, 256, 3, 1'b0);
        run(2'd0, 1024, 1, 1'b0);
        back_to_back(1'b0, 2);

        // CDS edges of a 4 MHz row
        expect_time("rowrst fall", rowrst_fall, 3 * period);
        expect_time("rowtx rise", rowtx_rise, A * period);
        expect_time("rowtx fall", rowtx_fall, (A + 5) * period);
        expect_time("az fall", az_fall, (A - 0.5) * period);
        expect_time("sin fall", sin_fall, (S - 0.5) * period);
        expect_time("conv rise", conv_rise, S * period);

        // 8 MHz with slow_cds: the CDS edges keep their 4 MHz times, and az and
        // sin open on the second falling edge of their held cycle
        period = 125.0;
        repeat (2) @(negedge clk);
        run(2'd3, 16, 0, 1'b1);
        expect_time("slow rowrst fall", rowrst_fall, 3 * 250.0);
        expect_time("slow rowtx rise", rowtx_rise, A * 250.0);
        expect_time("slow rowtx fall", rowtx_fall, (A + 5) * 250.0);
        expect_time("slow az fall", az_fall, (A - 0.25) * 250.0);
        expect_time("slow sin fall", sin_fall, (S - 0.25) * 250.0);
        expect_time("slow conv rise", conv_rise, (S + 0.5) * 250.0);
        run(2'd2, 64, 1, 1'b1);
        run(2'd2, 64, 3, 1'b1);
        back_to_back(1'b1, 2);

        // 8 MHz without slow_cds
        run(2'd3, 16, 3, 1'b0);
        expect_time("fast az fall", az_fall, (A - 0.5) * 125.0);

        if (conversions != 13) begin
            errors++;
            $display("%0d conversions ended, expected 13", conversions);
        end
        if (errors == 0)
            $display("SEQUENCE PASS");
        else
            $display("SEQUENCE FAIL %0d errors", errors);
        $finish;
    end

endmodule
