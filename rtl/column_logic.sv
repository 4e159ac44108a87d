// ---------------------------------------------------------------- column_logic.sv
// Column sequencer and saturating conversion counter

`timescale 1ns / 1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] len,
    input  logic       slow_cds,
    input  logic       q,
    output logic       rowrst,
    output logic       rowtx,
    output logic       az,
    output logic       sin,
    output logic       int_rst,
    output logic       conv,
    output logic       half,
    output logic       done,
    output logic       decision,
    output logic [9:0] d
);

    // ---------------------------------------------------------------- sampling cycles
    // The benches derive their row timing from sin_cycle in
    // bench/column_bench.spice, which must equal SIN_OPEN.
    localparam logic [10:0] AZ_OPEN  = 11'd10;
    localparam logic [10:0] SIN_OPEN = 11'd22;
    localparam logic [10:0] PRESET   = SIN_OPEN + 11'd1;

    if (AZ_OPEN < 5)
        $error("az must open in cycle 5 or later");
    if (SIN_OPEN < AZ_OPEN + 7)
        $error("sin must open at least 7 cycles after az");
    if (SIN_OPEN + 2 > 24)
        $error("the row overhead SIN_OPEN + 2 exceeds 24 cycles");

    logic        busy;
    logic        slow;
    logic        repeat_cycle;
    logic        next_repeat;
    logic [10:0] cycle;
    logic [10:0] length;
    logic [10:0] next_cycle;
    logic [9:0]  count;
    logic        last_cycle;
    logic        accept;
    logic        preset_next;
    logic        counting;

    // ---------------------------------------------------------------- cycle count
    // cycle is the clock cycle now running, 1 being the one after the edge that
    // sampled start, and 0 when idle. A start in the done cycle begins the next row.
    // With slow_cds each of cycles 1 to PRESET lasts two clocks, and
    // repeat_cycle marks the first of them.

    assign last_cycle = busy && cycle == PRESET + 11'd1 + length;
    assign accept     = start && (!busy || last_cycle);

    always_comb begin
        next_repeat = 1'b0;
        if (accept) begin
            next_cycle  = 11'd1;
            next_repeat = slow_cds;
        end else if (busy && repeat_cycle) begin
            next_cycle = cycle;
        end else if (busy && !last_cycle) begin
            next_cycle  = cycle + 11'd1;
            next_repeat = slow && cycle < PRESET;
        end else begin
            next_cycle = 11'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            slow         <= 1'b0;
            repeat_cycle <= 1'b0;
            cycle        <= 11'd0;
            length       <= 11'd1024;
        end else begin
            busy         <= next_cycle != 11'd0;
            repeat_cycle <= next_repeat;
            cycle        <= next_cycle;
            if (accept) begin
                slow <= slow_cds;
                case (len)
                    2'd0:    length <= 11'd1024;
                    2'd1:    length <= 11'd256;
                    2'd2:    length <= 11'd64;
                    default: length <= 11'd16;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------- rising-edge controls
    // A held preset cycle releases the integrator in its second clock only, so
    // the preset step is integrated once.

    assign preset_next = next_cycle == PRESET && !next_repeat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rowrst  <= 1'b0;
            rowtx   <= 1'b0;
            int_rst <= 1'b1;
            conv    <= 1'b0;
            half    <= 1'b0;
        end else begin
            rowrst <= next_cycle >= 11'd1 && next_cycle <= 11'd3;
            rowtx  <= next_cycle >= AZ_OPEN + 11'd1 && next_cycle <= AZ_OPEN + 11'd5;
            conv   <= preset_next || (next_cycle > PRESET && next_cycle <= PRESET + length);
            half   <= preset_next;
            if (next_cycle == 11'd1)
                int_rst <= 1'b1;
            else if (preset_next)
                int_rst <= 1'b0;
        end
    end

    // ---------------------------------------------------------------- sampling switches
    // az and sin open on the falling edge, half a cycle after the last rising
    // edge and more than a cycle after the last pixel edge. A held cycle opens
    // them on its second falling edge. While idle the amplifier rests in
    // autozero with sin closed, so that a first row finds its loops settled and
    // both input plates at their working levels.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az  <= 1'b1;
            sin <= 1'b1;
        end else begin
            az  <= cycle < AZ_OPEN || (cycle == AZ_OPEN && repeat_cycle);
            sin <= cycle < SIN_OPEN || (cycle == SIN_OPEN && repeat_cycle);
        end
    end

    // ---------------------------------------------------------------- decision
    // The comparator's decision is registered on the falling edge that counts
    // it, and the feedback DAC takes this register rather than the comparator.
    // A decision that resolves just at that edge is then the same in the count
    // and in the charge that p2 moves, whichever way the register takes it.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else
            decision <= q;
    end

    // ---------------------------------------------------------------- counter
    // One decision is counted on the falling edge of each of cycles PRESET + 1
    // to PRESET + N.

    assign counting = cycle > PRESET && cycle <= PRESET + length;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 10'd0;
        else if (cycle == 11'd1)
            count <= 10'd0;
        else if (counting && q && count != 10'd1023)
            count <= count + 10'd1;
    end

    // ---------------------------------------------------------------- result

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d    <= 10'd0;
            done <= 1'b0;
        end else begin
            done <= busy && next_cycle == PRESET + 11'd1 + length;
            if (busy && next_cycle == PRESET + 11'd1 + length)
                d <= count;
        end
    end

endmodule
