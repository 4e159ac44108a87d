// ---------------------------------------------------------------- column_model.sv
// Real-number model of one column around its logic

`timescale 1ns / 1ps

module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] len,
    input  logic       slow_cds,
    input  real        pix,
    input  logic       replay,
    input  logic       replay_q,
    output logic       q,
    output logic       rowrst,
    output logic       rowtx,
    output logic       az,
    output logic       sin,
    output logic       int_rst,
    output logic       conv,
    output logic       half,
    output logic       done,
    output logic       decision,
    output logic [9:0] d,
    output real        vcds,
    output real        vint
);

    // ---------------------------------------------------------------- parameters
    // Every value comes from the file named by +params=, which the extraction
    // writes from the block runs of one corner. Voltages are differential.

    real vfs;
    localparam int POINTS = 16;
    real cds_x[POINTS], cds_y[POINTS];
    real droop_x[POINTS], droop_rate[POINTS];
    int  cds_points = 0;
    int  droop_points = 0;
    real int_gain;
    real int_leak;
    real settle_level[POINTS], settle_shortfall[POINTS];
    int  settle_points = 0;
    real int_offset;
    real int_reset;
    real comp_offset;

    // ---------------------------------------------------------------- logic

    logic q_strobe = 1'b0;

    assign q = replay ? replay_q : q_strobe;

    column_logic logic_core (.*);

    // ---------------------------------------------------------------- CDS transfer
    // az freezes the reset level and sin the signal level. The held output is
    // the measured transfer at x = reset - signal, and droops from the moment
    // sin opens at the rate measured for that x.

    real reset_level = 0.0;
    real signal_level = 0.0;
    real held = 0.0;
    real hold_rate = 0.0;
    realtime hold_start = 0;

    always @(negedge az) reset_level = pix;

    always @(negedge sin) begin
        signal_level = pix;
        held         = cds_transfer(reset_level - signal_level);
        hold_rate    = droop(reset_level - signal_level);
        hold_start   = $realtime;
    end

    function automatic real cds_output();
        if (sin)
            return cds_transfer(reset_level - pix);
        return held + hold_rate * ($realtime - hold_start) * 1e-9;
    endfunction

    always @(clk or sin or pix) vcds = cds_output();

    // ---------------------------------------------------------------- comparator
    // The StrongARM evaluates while p1 is high, on the integrator state that
    // the last p2 left.

    always @(posedge clk) begin
        #1;
        q_strobe = vint + comp_offset > 0.0;
    end

    // ---------------------------------------------------------------- integrator
    // p2 follows the falling edge that registers the decision. Each Cs unit
    // moves g/2 of its level into Cint, short by the fraction that the settling
    // table gives at that level, and the OTA's finite gain leaks int_leak per
    // cycle:
    //   u[k] = p u[k-1] + g (x - d[k] VFS)
    // In the preset cycle one unit takes the levels of a 1 and the other those
    // of a 0, so u[0] = g (x - VFS/2).

    function automatic real unit_step(input real level);
        return 0.5 * int_gain * level * (1.0 - shortfall(level < 0.0 ? -level : level));
    endfunction

    real x_sampled;

    always @(negedge clk) begin
        #1;
        x_sampled = cds_output() + int_offset;
        if (int_rst)
            vint = int_reset;
        else if (conv && half)
            vint = int_leak * vint + unit_step(x_sampled - vfs) + unit_step(x_sampled);
        else if (conv)
            vint = int_leak * vint + 2.0 * unit_step(x_sampled - (decision ? vfs : 0.0));
    end

    always @(posedge int_rst) vint = int_reset;

    // ---------------------------------------------------------------- tables
    // Linear between the measured points and along the end segments beyond them.

    function automatic real cds_transfer(input real at);
        int segment = 0;
        while (segment < cds_points - 2 && at > cds_x[segment + 1])
            segment++;
        return cds_y[segment] + (cds_y[segment + 1] - cds_y[segment]) * (at - cds_x[segment])
                                / (cds_x[segment + 1] - cds_x[segment]);
    endfunction

    function automatic real shortfall(input real at);
        int segment = 0;
        while (segment < settle_points - 2 && at > settle_level[segment + 1])
            segment++;
        return settle_shortfall[segment] + (settle_shortfall[segment + 1] - settle_shortfall[segment])
                                           * (at - settle_level[segment]) / (settle_level[segment + 1] - settle_level[segment]);
    endfunction

    function automatic real droop(input real at);
        int segment = 0;
        while (segment < droop_points - 2 && at > droop_x[segment + 1])
            segment++;
        return droop_rate[segment] + (droop_rate[segment + 1] - droop_rate[segment]) * (at - droop_x[segment])
                                     / (droop_x[segment + 1] - droop_x[segment]);
    endfunction

    // ---------------------------------------------------------------- parameter file

    localparam int PARAMETERS = 9;
    string required[PARAMETERS] = '{"vfs", "cds_points", "droop_points", "int_gain", "int_leak",
                                    "int_offset", "settle_points", "int_reset", "comp_offset"};

    function automatic bit is_number(input string token);
        bit digit = 0;
        for (int i = 0; i < token.len(); i++) begin
            if (token[i] >= "0" && token[i] <= "9")
                digit = 1;
            else if (token[i] != "+" && token[i] != "-" && token[i] != "." && token[i] != "e" && token[i] != "E")
                return 0;
        end
        return digit;
    endfunction

    // A line holds a name and its values, and # starts a comment line.
    reg [8 * 1024:1] line_buffer;
    real values[2 * POINTS];
    int  count;

    task automatic read_parameters(input string path);
        int file;
        int line_number = 0;
        int index;
        bit seen[PARAMETERS];
        string line, name, token;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open parameter file %s", path);

        while (!$feof(file)) begin
            line_buffer = 0;
            if ($fgets(line_buffer, file) == 0)
                break;
            line = line_buffer;
            line_number++;
            name = "";
            token = "";
            count = 0;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) begin
                    if (token.len() != 0) begin
                        if (name.len() == 0)
                            name = token;
                        else if (count == 2 * POINTS)
                            $fatal(1, "column_model: %s line %0d: more than %0d values", path, line_number, 2 * POINTS);
                        else if (is_number(token) && $sscanf(token, "%f", value) == 1)
                            values[count++] = value;
                        else
                            $fatal(1, "column_model: %s line %0d: '%s' is not a number", path, line_number, token);
                    end
                    token = "";
                end else if (line[i] == "#" && token.len() == 0 && name.len() == 0) begin
                    break;
                end else begin
                    token = {token, line.substr(i, i)};
                end
            end
            if (name.len() == 0)
                continue;

            index = -1;
            for (int i = 0; i < PARAMETERS; i++)
                if (required[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "column_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "column_model: %s line %0d: %s is given twice", path, line_number, name);
            seen[index] = 1;

            if (index == 1 || index == 2 || index == 6) begin
                if (count < 4 || count % 2 != 0)
                    $fatal(1, "column_model: %s line %0d: %s needs 2 to %0d x y pairs", path, line_number, name, POINTS);
                for (int i = 0; i < count; i += 2) begin
                    if (i > 0 && values[i] <= values[i - 2])
                        $fatal(1, "column_model: %s line %0d: %s x values must rise", path, line_number, name);
                    if (index == 1) begin
                        cds_x[cds_points] = values[i];
                        cds_y[cds_points] = values[i + 1];
                        cds_points++;
                    end else if (index == 6) begin
                        settle_level[settle_points] = values[i];
                        settle_shortfall[settle_points] = values[i + 1];
                        settle_points++;
                    end else begin
                        droop_x[droop_points] = values[i];
                        droop_rate[droop_points] = values[i + 1];
                        droop_points++;
                    end
                end
            end else begin
                if (count != 1)
                    $fatal(1, "column_model: %s line %0d: %s takes one value", path, line_number, name);
                case (index)
                    0:       vfs = values[0];
                    3:       int_gain = values[0];
                    4:       int_leak = values[0];
                    5:       int_offset = values[0];
                    7:       int_reset = values[0];
                    default: comp_offset = values[0];
                endcase
            end
        end
        $fclose(file);

        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "column_model: %s gives no %s", path, required[i]);
        if (vfs <= 0.0)
            $fatal(1, "column_model: %s: vfs must be positive", path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "column_model: no +params=FILE");
        read_parameters(path);
        vint = int_reset;
        vcds = 0.0;
    end

endmodule
