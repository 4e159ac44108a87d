// ---------------------------------------------------------------- linearity_tb.sv
// Model rows of 64 cycles at given line steps

`timescale 1ns / 1ps

module linearity_tb;

    localparam real PERIOD      = 250.0;
    localparam real RESET_LEVEL = 1.1;
    localparam int  LEVELS      = 64;
    localparam int  CYCLES      = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    real        pix = RESET_LEVEL;
    logic       q, rowrst, rowtx, az, sin, int_rst, conv, half, done, decision;
    logic [9:0] d;
    real        vcds, vint;

    column_model dut (
        .clk(clk), .rst_n(rst_n), .start(start), .len(2'd2), .slow_cds(1'b0), .pix(pix),
        .replay(1'b0), .replay_q(1'b0), .q(q), .rowrst(rowrst), .rowtx(rowtx), .az(az), .sin(sin),
        .int_rst(int_rst), .conv(conv), .half(half), .done(done), .decision(decision), .d(d),
        .vcds(vcds), .vint(vint)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- levels
    // One line step a line, in volts.

    real levels[LEVELS];
    int  count = 0;
    int  results;

    task automatic read_levels(input string path);
        int file, status;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "linearity_tb: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, " %f", value);
            if (status == 1) begin
                if (count == LEVELS)
                    $fatal(1, "linearity_tb: %s holds more than %0d levels", path, LEVELS);
                levels[count++] = value;
            end else if (status != -1 && !$feof(file)) begin
                $fatal(1, "linearity_tb: %s line %0d is not a number", path, count + 1);
            end
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "linearity_tb: %s holds no levels", path);
    endtask

    // ---------------------------------------------------------------- rows
    // Each level is one row from idle, as on the transistors. The line sits at
    // the reset level until rowtx rises and then steps down by the level. The
    // count and u[N] are read half a cycle into the done pulse, after the last
    // p2 and before the next row resets the integrator.

    int row = 0;

    always @(posedge rowrst) pix = RESET_LEVEL;

    always @(posedge rowtx) pix = RESET_LEVEL - levels[row];

    always @(negedge clk) if (done) begin
        $fdisplay(results, "%.9e %0d %.9e", levels[row], d, vint);
        row++;
    end

    initial begin
        string path, output_path;
        if (!$value$plusargs("levels=%s", path))
            $fatal(1, "linearity_tb: no +levels=FILE");
        if (!$value$plusargs("results=%s", output_path))
            $fatal(1, "linearity_tb: no +results=FILE");
        read_levels(path);
        results = $fopen(output_path, "w");
        if (results == 0)
            $fatal(1, "linearity_tb: cannot write %s", output_path);

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        for (int index = 0; index < count; index++) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            fork
                @(posedge done);
                begin
                    repeat (2 * CYCLES + 60) @(posedge clk);
                    $fatal(1, "linearity_tb: row %0d gave no done", index + 1);
                end
            join_any
            disable fork;
            repeat (8) @(posedge clk);
        end
        $fdisplay(results, "end %0d", count);
        $fclose(results);
        $finish;
    end

endmodule
