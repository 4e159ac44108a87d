// ---------------------------------------------------------------- reset_tb.sv
// Known outputs of the column logic from power-up reset

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 250.0;
    localparam int  OUTPUTS = 19;

    // Both copies power up with every register unknown and every input known.
    // The first is reset with its clock stopped, so only the asynchronous
    // reset can clear it. The second has rst_n low from time zero with its
    // clock running, so no edge of rst_n ever reaches it.

    logic       cold_clk = 1'b0;
    logic       cold_rst_n = 1'b1;
    logic       warm_clk = 1'b0;
    logic       warm_rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] len = 2'd3;
    logic       slow_cds = 1'b0;
    logic       q = 1'b0;

    logic [OUTPUTS - 1:0] cold_out, warm_out;

    column_logic cold (
        .clk (cold_clk), .rst_n (cold_rst_n), .start (start), .len (len), .slow_cds (slow_cds), .q (q),
        .rowrst (cold_out[18]), .rowtx (cold_out[17]), .az (cold_out[16]), .sin (cold_out[15]),
        .int_rst (cold_out[14]), .conv (cold_out[13]), .half (cold_out[12]), .done (cold_out[11]),
        .decision (cold_out[10]), .d (cold_out[9:0])
    );

    column_logic warm (
        .clk (warm_clk), .rst_n (warm_rst_n), .start (start), .len (len), .slow_cds (slow_cds), .q (q),
        .rowrst (warm_out[18]), .rowtx (warm_out[17]), .az (warm_out[16]), .sin (warm_out[15]),
        .int_rst (warm_out[14]), .conv (warm_out[13]), .half (warm_out[12]), .done (warm_out[11]),
        .decision (warm_out[10]), .d (warm_out[9:0])
    );

    // ---------------------------------------------------------------- unknown bits

    int unknown = 0;
    int checks = 0;
    bit cold_checked = 0;
    bit warm_checked = 0;

    task automatic count_unknown(input string name, input logic [OUTPUTS - 1:0] value);
        int bits = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(value[i]))
                bits++;
        checks++;
        if (bits != 0) begin
            unknown += bits;
            $display("UNKNOWN %.1f ns: %0d output bits of %s unknown: %b", $realtime, bits, name, value);
        end
    endtask

    task automatic check_all;
        if (cold_checked)
            count_unknown("cold", cold_out);
        if (warm_checked)
            count_unknown("warm", warm_out);
    endtask

    always @(posedge cold_clk) #5 check_all();
    always @(negedge cold_clk) #5 check_all();

    // ---------------------------------------------------------------- clocks and q
    // The two clocks run together once the cold copy is reset. q alternates
    // from cycle to cycle, changing after each rising edge.

    bit cold_running = 0;

    always begin
        #(PERIOD / 2) warm_clk = ~warm_clk;
        if (cold_running)
            cold_clk = warm_clk;
    end

    always @(posedge warm_clk) #1 q = ~q;

    // ---------------------------------------------------------------- rows

    int rows = 0;
    int warm_rows = 0;

    always @(posedge cold_out[11]) rows++;
    always @(posedge warm_out[11]) warm_rows++;

    task automatic row(input logic [1:0] code, input logic slow);
        int ended = rows;
        len = code;
        slow_cds = slow;
        @(negedge warm_clk) start = 1'b1;
        @(negedge warm_clk) start = 1'b0;
        wait (rows == ended + 1);
        repeat (4) @(negedge warm_clk);
    endtask

    initial begin
        #10;
        if (!$isunknown(cold_out) || !$isunknown(warm_out))
            $fatal(1, "reset_tb: the outputs were known before reset, so the test proves nothing");

        // cold copy: asynchronous reset with the clock stopped
        #10 cold_rst_n = 1'b0;
        #1 cold_checked = 1;
        count_unknown("cold in reset", cold_out);

        // both copies: clock running in reset, then released clear of the edges
        @(negedge warm_clk) cold_running = 1;
        repeat (3) @(negedge warm_clk);
        #(PERIOD / 4);
        cold_rst_n = 1'b1;
        warm_rst_n = 1'b1;
        warm_checked = 1;
        check_all();

        row(2'd3, 1'b0);
        row(2'd2, 1'b1);

        if (rows != 2 || warm_rows != 2)
            $fatal(1, "reset_tb: %0d and %0d rows ended, expected 2 in each copy", rows, warm_rows);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("end of run");
        $finish;
    end

    initial begin
        #10_000_000;
        $fatal(1, "reset_tb: time-out at %.0f ns", $realtime);
    end

endmodule
