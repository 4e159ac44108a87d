// ---------------------------------------------------------------- agree_tb.sv
// Model replay of the transistors' conversion decisions

`timescale 1ns / 1ps

module agree_tb;

    localparam int MOST_CONVERSIONS = 16;
    localparam int MOST_CYCLES      = 1024;

    real period = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] len = 2'd2;
    logic       slow_cds = 1'b0;
    real        pix = 0.0;
    logic       replay = 1'b1;
    logic       replay_q = 1'b0;
    logic       q, rowrst, rowtx, az, sin, int_rst, conv, half, done, decision;
    logic [9:0] d;
    real        vcds, vint;

    column_model dut (.*);

    always begin
        #(period / 2) clk = ~clk;
    end

    // ---------------------------------------------------------------- replay file
    // First line: conversions and cycles. Then for each conversion its reset
    // and signal levels (V) and its decisions, one 0 or 1 for each cycle.

    int  conversions;
    int  cycles;
    real reset_levels[MOST_CONVERSIONS];
    real signal_levels[MOST_CONVERSIONS];
    bit  decisions[MOST_CONVERSIONS][MOST_CYCLES];

    task automatic read_replay(input string path);
        int file;
        int value;
        string extra;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "agree_tb: cannot open replay file %s", path);
        if ($fscanf(file, "%d %d", conversions, cycles) != 2)
            $fatal(1, "agree_tb: %s does not start with conversions and cycles", path);
        if (conversions < 1 || conversions > MOST_CONVERSIONS)
            $fatal(1, "agree_tb: %s gives %0d conversions, not 1 to %0d", path, conversions, MOST_CONVERSIONS);
        case (cycles)
            1024:    len = 2'd0;
            256:     len = 2'd1;
            64:      len = 2'd2;
            16:      len = 2'd3;
            default: $fatal(1, "agree_tb: %s gives %0d cycles, not 16, 64, 256 or 1024", path, cycles);
        endcase

        for (int conversion = 0; conversion < conversions; conversion++) begin
            if ($fscanf(file, "%f %f", reset_levels[conversion], signal_levels[conversion]) != 2)
                $fatal(1, "agree_tb: %s has no levels for conversion %0d", path, conversion + 1);
            for (int cycle = 0; cycle < cycles; cycle++) begin
                if ($fscanf(file, "%d", value) != 1 || (value != 0 && value != 1))
                    $fatal(1, "agree_tb: %s: decision %0d of conversion %0d is not 0 or 1", path, cycle + 1, conversion + 1);
                decisions[conversion][cycle] = value[0];
            end
        end
        if ($fscanf(file, "%s", extra) == 1)
            $fatal(1, "agree_tb: %s goes on after the last conversion ('%s')", path, extra);
        $fclose(file);
    endtask

    // ---------------------------------------------------------------- pixel
    // Each row starts with rowrst, and the line falls to the signal level when
    // rowtx rises, well before sin opens.

    int row = -1;

    always @(posedge rowrst) begin
        row++;
        if (row < conversions)
            pix = reset_levels[row];
    end

    always @(posedge rowtx)
        if (row < conversions)
            pix = signal_levels[row];

    // ---------------------------------------------------------------- decisions
    // conv without half marks a counted cycle. Its decision is set early in
    // the cycle, so the logic registers and counts it on the falling edge and
    // the integrator's p2 follows it.

    int step = 0;

    always @(posedge clk) begin
        #2;
        if (conv && !half && row < conversions) begin
            $display("state %0d %0d %.9e", row + 1, step, vint);
            replay_q = decisions[row][step];
            step++;
        end else begin
            replay_q = 1'b0;
        end
    end

    // The CDS output that each p2 moves, read as the model's integrator reads it.
    always @(negedge clk) begin
        #0.5;
        if (conv && row < conversions)
            $display("sample %0d %0d %.9e", row + 1, half ? 0 : step, vcds);
    end

    // ---------------------------------------------------------------- results

    always @(posedge done) begin
        #2;
        if (step != cycles)
            $fatal(1, "agree_tb: conversion %0d counted %0d cycles, not %0d", row + 1, step, cycles);
        $display("state %0d %0d %.9e", row + 1, step, vint);
        $display("result %0d %0d %.9e", row + 1, d, vint);
        step = 0;
        if (row + 1 == conversions) begin
            $display("replay done");
            $finish;
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("replay=%s", path))
            $fatal(1, "agree_tb: no +replay=FILE");
        read_replay(path);
        pix = reset_levels[0];
        #(2 * period) rst_n = 1'b1;
        #(2 * period) start = 1'b1;
        #(conversions * (cycles + 30) * period + 10000.0);
        $fatal(1, "agree_tb: the conversions did not finish");
    end

endmodule
