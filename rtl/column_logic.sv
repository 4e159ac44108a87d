// ---------------------------------------------------------------- column_logic.sv
// Column sequencer and saturating conversion counter

`timescale 1ns / 1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] len,
    input  logic       q,
    output logic       rowrst,
    output logic       rowtx,
    output logic       az,
    output logic       sin,
    output logic       int_rst,
    output logic       conv,
    output logic       half,
    output logic       done,
    output logic [9:0] d
);

    localparam logic [10:0] PRESET = 11'd13;

    logic        busy;
    logic [10:0] cycle;
    logic [10:0] length;
    logic [10:0] next_cycle;
    logic [9:0]  count;
    logic        last_cycle;
    logic        accept;
    logic        counting;

    // ---------------------------------------------------------------- cycle count
    // cycle is the clock cycle now running, 1 being the one after the edge that
    // sampled start, and 0 when idle. A start in the done cycle begins the next row.

    assign last_cycle = busy && cycle == PRESET + 11'd1 + length;
    assign accept     = start && (!busy || last_cycle);

    always_comb begin
        if (accept)
            next_cycle = 11'd1;
        else if (busy && !last_cycle)
            next_cycle = cycle + 11'd1;
        else
            next_cycle = 11'd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            cycle  <= 11'd0;
            length <= 11'd1024;
        end else begin
            busy  <= next_cycle != 11'd0;
            cycle <= next_cycle;
            if (accept) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rowrst  <= 1'b0;
            rowtx   <= 1'b0;
            int_rst <= 1'b1;
            conv    <= 1'b0;
            half    <= 1'b0;
        end else begin
            rowrst <= next_cycle >= 11'd1 && next_cycle <= 11'd3;
            rowtx  <= next_cycle >= 11'd6 && next_cycle <= 11'd10;
            conv   <= next_cycle >= PRESET && next_cycle <= PRESET + length;
            half   <= next_cycle == PRESET;
            if (next_cycle == 11'd1)
                int_rst <= 1'b1;
            else if (next_cycle == PRESET)
                int_rst <= 1'b0;
        end
    end

    // ---------------------------------------------------------------- sampling switches
    // az and sin open on the falling edge, half a cycle after the last rising
    // edge and more than a cycle after the last pixel edge.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az  <= 1'b0;
            sin <= 1'b0;
        end else begin
            az  <= cycle >= 11'd1 && cycle <= 11'd4;
            sin <= cycle >= 11'd1 && cycle <= 11'd11;
        end
    end

    // ---------------------------------------------------------------- counter
    // One decision is counted on the falling edge of each of cycles 14 to 13 + N.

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
