// ---------------------------------------------------------------- logic_tb.sv
// Self-checking bench of the column logic around the model

`timescale 1ns / 1ps

module logic_tb;

    int A = dut.logic_core.AZ_OPEN;
    int S = dut.logic_core.SIN_OPEN;
    int P = dut.logic_core.SIN_OPEN + 1;

    real vfs = 0.5;
    real dark = 1.1;
    real period = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] len = 2'd3;
    logic       slow_cds = 1'b0;
    real        pix = 1.1;
    logic       replay = 1'b0;
    logic       replay_q = 1'b0;
    logic       q, rowrst, rowtx, az, sin, int_rst, conv, half, done, decision;
    logic [9:0] d;
    real        vcds, vint;

    column_model dut (.*);

    always begin
        #(period / 2) clk = ~clk;
    end

    // ---------------------------------------------------------------- failures

    int failures = 0;
    int checks = 0;
    int rows = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, message);
    endtask

    function automatic int cycles_of(input logic [1:0] code);
        case (code)
            2'd0:    return 1024;
            2'd1:    return 256;
            2'd2:    return 64;
            default: return 16;
        endcase
    endfunction

    // ---------------------------------------------------------------- reference sequence
    // clocks counts the clocks of the row, 1 being the one after the edge
    // that sampled start, and 0 when idle. With slow_cds the first 2P clocks
    // are P cycles of two clocks, and first marks the first of each pair.

    int clocks = 0;
    int row_length = 16;
    bit row_slow = 0;
    int cycle = 0;
    bit first = 0;
    int count = 0;
    realtime row_start = 0;

    logic       want_rowrst, want_rowtx, want_int_rst, want_conv, want_half, want_done;
    logic       want_az, want_sin, want_decision;
    logic [9:0] want_d;

    task automatic reset_reference;
        clocks        = 0;
        cycle         = 0;
        first         = 0;
        count         = 0;
        want_rowrst   = 1'b0;
        want_rowtx    = 1'b0;
        want_int_rst  = 1'b1;
        want_conv     = 1'b0;
        want_half     = 1'b0;
        want_done     = 1'b0;
        want_az       = 1'b1;
        want_sin      = 1'b1;
        want_decision = 1'b0;
        want_d        = 10'd0;
    endtask

    function automatic bit done_cycle();
        return clocks != 0 && cycle == P + 1 + row_length;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_reference();
        end else begin
            if (start && (clocks == 0 || done_cycle())) begin
                clocks     = 1;
                row_slow   = slow_cds;
                row_length = cycles_of(len);
                row_start  = $realtime;
            end else if (done_cycle()) begin
                clocks = 0;
            end else if (clocks != 0) begin
                clocks++;
            end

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

            want_rowrst = cycle >= 1 && cycle <= 3;
            want_rowtx  = cycle >= A + 1 && cycle <= A + 5;
            want_half   = cycle == P && !first;
            want_conv   = want_half || (cycle > P && cycle <= P + row_length);
            want_done   = done_cycle();
            if (cycle == 1)
                want_int_rst = 1'b1;
            else if (want_half)
                want_int_rst = 1'b0;
            if (want_done) begin
                want_d = count[9:0];
                rows++;
            end
        end
    end

    // The count follows the model's comparator, read at the falling edge
    // exactly as the logic reads it.
    always @(negedge clk) begin
        if (rst_n) begin
            want_az       = cycle < A || (cycle == A && first);
            want_sin      = cycle < S || (cycle == S && first);
            want_decision = q;
            if (cycle == 1)
                count = 0;
            else if (cycle > P && cycle <= P + row_length && q === 1'b1 && count < 1023)
                count++;
        end
    end

    // ---------------------------------------------------------------- checks after every edge

    task automatic expect_bit(input string name, input logic value, input logic wanted, input string edge_name);
        checks++;
        if (value !== wanted)
            fail($sformatf("%s after the %s edge, cycle %0d, clock %0d of the row: %b, expected %b",
                           name, edge_name, cycle, clocks, value, wanted));
    endtask

    task automatic check_outputs(input string edge_name);
        expect_bit("rowrst", rowrst, want_rowrst, edge_name);
        expect_bit("rowtx", rowtx, want_rowtx, edge_name);
        expect_bit("int_rst", int_rst, want_int_rst, edge_name);
        expect_bit("conv", conv, want_conv, edge_name);
        expect_bit("half", half, want_half, edge_name);
        expect_bit("done", done, want_done, edge_name);
        expect_bit("az", az, want_az, edge_name);
        expect_bit("sin", sin, want_sin, edge_name);
        expect_bit("decision", decision, want_decision, edge_name);
        checks++;
        if (d !== want_d)
            fail($sformatf("d after the %s edge, cycle %0d: %0d, expected %0d", edge_name, cycle, d, want_d));
    endtask

    always @(posedge clk) #5 check_outputs("rising");
    always @(negedge clk) #5 check_outputs("falling");
    always @(negedge rst_n) #3 check_outputs("reset");

    // ---------------------------------------------------------------- pixel and comparator stimulus
    // Each row takes its signal from the queue when rowrst rises. A replayed
    // row drives q from a pattern after every rising edge, as the comparator
    // would. Patterns: 0 alternates, 1 is always 1, 2 always 0, 3 one in three.

    real levels[$];
    real row_levels[$];
    bit  row_replayed[$];
    real row_level = 0.0;
    int  pattern = 0;

    always @(posedge rowrst) begin
        pix = dark;
        if (levels.size() == 0) begin
            fail("a row started with no signal level queued");
            row_level = 0.0;
        end else begin
            row_level = levels.pop_front();
        end
        row_levels.push_back(row_level);
        row_replayed.push_back(replay);
    end

    always @(posedge rowtx) pix = dark - row_level;

    always @(posedge clk) begin
        #1;
        case (pattern)
            0:       replay_q = cycle % 2;
            1:       replay_q = 1'b1;
            2:       replay_q = 1'b0;
            default: replay_q = cycle % 3 == 0;
        endcase
    end

    // ---------------------------------------------------------------- result against the transfer
    // With the ideal parameters (N + 1) x = VFS (count + 1/2) + u[N]/g and
    // |u[N]| <= g VFS, so the count lies within one count of (N + 1) x/VFS - 1/2.
    // Above full scale the count must stop at 1023.

    always @(negedge rst_n) begin
        row_levels.delete();
        row_replayed.delete();
    end

    always @(posedge done) begin
        real x, ideal;
        bit replayed;
        #5;
        if (row_levels.size() == 0) begin
            fail("done with no row begun");
        end else begin
            x = row_levels.pop_front();
            replayed = row_replayed.pop_front();
            $display("row %0d: %0d cycles, slow_cds %0d, replayed %0d, x %.3f V, d %0d",
                     rows, row_length, row_slow, replayed, x, d);
            if (!replayed) begin
                ideal = (row_length + 1) * x / vfs - 0.5;
                if (ideal >= 1023.0) begin
                    if (d !== 10'd1023)
                        fail($sformatf("d is %0d at %.3f V above full scale, expected 1023", d, x));
                end else if (d - ideal > 1.0 || ideal - d > 1.0) begin
                    fail($sformatf("d is %0d at %.3f V over %0d cycles, expected %.2f +- 1", d, x, row_length, ideal));
                end
            end
        end
    end

    // ---------------------------------------------------------------- CDS edge times
    // Times from the edge that sampled start, to compare the CDS timing of the
    // two clock settings.

    realtime rowrst_fall, rowtx_rise, rowtx_fall, az_fall, sin_fall, conv_rise;

    always @(negedge rowrst) rowrst_fall = $realtime - row_start;
    always @(posedge rowtx)  rowtx_rise  = $realtime - row_start;
    always @(negedge rowtx)  rowtx_fall  = $realtime - row_start;
    always @(negedge az)     az_fall     = $realtime - row_start;
    always @(negedge sin)    sin_fall    = $realtime - row_start;
    always @(posedge conv)   conv_rise   = $realtime - row_start;

    task automatic expect_time(input string name, input realtime value, input realtime wanted);
        checks++;
        if (value < wanted - 0.01 || value > wanted + 0.01)
            fail($sformatf("%s at %.2f ns from the start edge, expected %.2f ns", name, value, wanted));
    endtask

    // With slow_cds at 8 MHz every CDS edge keeps its 4 MHz time, and az and
    // sin open on the second falling edge of their held cycle.
    task automatic expect_cds_times(input string setting, input real cds_period, input bit held);
        expect_time({setting, " rowrst fall"}, rowrst_fall, 3 * cds_period);
        expect_time({setting, " rowtx rise"}, rowtx_rise, A * cds_period);
        expect_time({setting, " rowtx fall"}, rowtx_fall, (A + 5) * cds_period);
        expect_time({setting, " az fall"}, az_fall, (A - (held ? 0.25 : 0.5)) * cds_period);
        expect_time({setting, " sin fall"}, sin_fall, (S - (held ? 0.25 : 0.5)) * cds_period);
        expect_time({setting, " conv rise"}, conv_rise, (S + (held ? 0.5 : 0.0)) * cds_period);
    endtask

    // ---------------------------------------------------------------- row tasks

    int rows_wanted = 0;

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // A row that never ends is a failure, and the bench goes on.
    task automatic wait_done(input string what);
        for (int i = 0; i < 2 * (P + 1024) + 8; i++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1)
                return;
        end
        fail({what, ": done never rose"});
    endtask

    // One row. len and slow_cds change right after the start edge, which the
    // logic must ignore until the next start.
    task automatic row(input logic [1:0] code, input logic slow, input real level, input bit use_replay,
                       input int stimulus);
        levels.push_back(level);
        replay = use_replay;
        pattern = stimulus;
        len = code;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        len = ~code;
        slow_cds = ~slow;
        wait_done("row");
        rows_wanted++;
        idle(4);
        replay = 1'b0;
    endtask

    // Rows back to back with start held high, so starts in every cycle but
    // the done cycle are ignored.
    task automatic back_to_back(input logic slow, input real first_level, input real second_level,
                                input real third_level);
        levels.push_back(first_level);
        levels.push_back(second_level);
        levels.push_back(third_level);
        len = 2'd3;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        repeat (3) wait_done("back-to-back row");
        @(negedge clk) start = 1'b0;
        rows_wanted += 3;
        idle(P + 24);
    endtask

    // A start raised only in the done cycle begins the next row at once.
    task automatic start_in_done(input logic slow, input real first_level, input real second_level);
        levels.push_back(first_level);
        levels.push_back(second_level);
        len = 2'd3;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_done("row before the start in its done cycle");
        len = 2'd2;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (clocks != 1)
            fail($sformatf("a start in the done cycle left the reference at clock %0d, not 1", clocks));
        wait_done("row started in the done cycle");
        rows_wanted += 2;
        idle(4);
    endtask

    // rst_n asserted a quarter period after a falling edge in the given
    // cycle of a row, held for two clocks and released clear of the edges.
    task automatic reset_in_row(input logic [1:0] code, input logic slow, input real level, input int at_cycle);
        levels.push_back(level);
        len = code;
        slow_cds = slow;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (cycle == at_cycle);
        @(negedge clk) #(period / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #(period / 4) rst_n = 1'b1;
        idle(2);
    endtask

    // ---------------------------------------------------------------- rows

    initial begin
        #10 rst_n = 1'b0;
        idle(3);
        #(period / 4) rst_n = 1'b1;
        idle(2);

        // 4 MHz, every length, the model's comparator
        row(2'd3, 1'b0, 0.10, 0, 0);
        expect_cds_times("4 MHz", 250.0, 0);
        row(2'd2, 1'b0, 0.25, 0, 0);
        row(2'd1, 1'b0, 0.40, 0, 0);
        row(2'd0, 1'b0, 0.30, 0, 0);

        // 4 MHz, replayed decisions
        row(2'd3, 1'b0, 0.0, 1, 0);
        row(2'd2, 1'b0, 0.0, 1, 1);
        row(2'd2, 1'b0, 0.0, 1, 2);
        row(2'd1, 1'b0, 0.0, 1, 3);

        // 1024 ones stop at 1023, above full scale, at full scale and replayed
        row(2'd0, 1'b0, 0.60, 0, 0);
        row(2'd0, 1'b0, 0.50, 0, 0);
        row(2'd0, 1'b0, 0.0, 1, 1);
        row(2'd2, 1'b0, 0.50, 0, 0);

        // Row boundaries
        back_to_back(1'b0, 0.05, 0.45, 0.20);
        start_in_done(1'b0, 0.35, 0.15);

        // Reset in the transfer and while counting, then a whole row
        reset_in_row(2'd2, 1'b0, 0.30, A + 2);
        reset_in_row(2'd1, 1'b0, 0.30, P + 40);
        row(2'd2, 1'b0, 0.30, 0, 0);

        // 8 MHz with slow_cds
        period = 125.0;
        idle(2);
        row(2'd3, 1'b1, 0.10, 0, 0);
        expect_cds_times("8 MHz slow_cds", 250.0, 1);
        row(2'd2, 1'b1, 0.45, 0, 0);
        row(2'd2, 1'b1, 0.0, 1, 3);
        back_to_back(1'b1, 0.40, 0.02, 0.30);
        start_in_done(1'b1, 0.25, 0.48);
        reset_in_row(2'd3, 1'b1, 0.20, P);
        row(2'd3, 1'b1, 0.20, 0, 0);

        // 8 MHz without slow_cds
        row(2'd3, 1'b0, 0.33, 0, 0);
        expect_cds_times("8 MHz", 125.0, 0);
        row(2'd0, 1'b0, 0.70, 0, 0);

        idle(4);
        if (rows != rows_wanted)
            fail($sformatf("%0d rows ended, expected %0d", rows, rows_wanted));
        if (levels.size() != 0)
            fail($sformatf("%0d queued rows never began", levels.size()));
        $display("checks = %0d", checks);
        $display("rows = %0d", rows);
        $display("failures = %0d", failures);
        $display("end of run");
        $finish;
    end

    // A bench that hangs stops without a figure.
    initial begin
        #20_000_000;
        $fatal(1, "logic_tb: time-out at %.0f ns", $realtime);
    end

endmodule
