// ---------------------------------------------------------------- inl_tb.sv
// Model conversions of a list of input levels

`timescale 1ns / 1ps

module inl_tb;

    localparam real PERIOD      = 250.0;
    localparam real RESET_LEVEL = 1.1;
    localparam int  LEVELS      = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    real        pix = RESET_LEVEL;
    logic       q, rowrst, rowtx, az, sin, int_rst, conv, half, done, decision;
    logic [9:0] d;
    real        vcds, vint;

    column_model dut (
        .clk(clk), .rst_n(rst_n), .start(start), .len(2'd0), .slow_cds(1'b0), .pix(pix),
        .replay(1'b0), .replay_q(1'b0), .q(q), .rowrst(rowrst), .rowtx(rowtx), .az(az), .sin(sin),
        .int_rst(int_rst), .conv(conv), .half(half), .done(done), .decision(decision), .d(d),
        .vcds(vcds), .vint(vint)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- levels
    // One differential input level x a line, in volts.

    real levels[LEVELS];
    int  count = 0;
    int  results;

    initial begin
        string path, output_path;
        int file, status;
        real value;
        if (!$value$plusargs("levels=%s", path))
            $fatal(1, "inl_tb: no +levels=FILE");
        if (!$value$plusargs("counts=%s", output_path))
            $fatal(1, "inl_tb: no +counts=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "inl_tb: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, " %f", value);
            if (status == 1) begin
                if (count == LEVELS)
                    $fatal(1, "inl_tb: %s holds more than %0d levels", path, LEVELS);
                levels[count++] = value;
            end else if (status != -1 && !$feof(file)) begin
                $fatal(1, "inl_tb: %s line %0d is not a number", path, count + 1);
            end
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "inl_tb: %s holds no levels", path);
        results = $fopen(output_path, "w");
        if (results == 0)
            $fatal(1, "inl_tb: cannot write %s", output_path);
    end

    // ---------------------------------------------------------------- rows
    // Rows follow each other with start held high. The line sits at the reset
    // level through the pixel reset and steps to the signal level when rowtx
    // rises, so az samples the one and sin the other.

    int started = 0;
    int finished = 0;

    initial begin
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
    end

    always @(posedge rowrst) pix = RESET_LEVEL;

    always @(posedge rowtx) begin
        pix = RESET_LEVEL - levels[started];
        started++;
        if (started == count)
            start = 1'b0;
    end

    // d is read half a cycle into the done pulse, clear of the edge that sets it.
    always @(negedge clk) if (done) begin
        $fdisplay(results, "%.9f %0d", levels[finished], d);
        finished++;
        if (finished == count) begin
            $fdisplay(results, "end %0d", count);
            $fclose(results);
            $finish;
        end
    end

endmodule
