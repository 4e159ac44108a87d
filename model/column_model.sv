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
    real int_gain;
    real int_leak;
    real int_offset;
    real settle_state;
    real int_reset;
    real comp_offset;

    // Tables of x y points, one after the other in one pair of arrays,
    // because Icarus passes no array to a function.
    localparam int TABLES = 4;
    localparam int POINTS = 24;
    localparam int CDS = 0, KICK = 1, DROOP = 2, SETTLE = 3;
    real table_x[TABLES * POINTS];
    real table_y[TABLES * POINTS];
    int  table_size[TABLES] = '{0, 0, 0, 0};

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
    real kick = 0.0;
    realtime hold_start = 0;

    always @(negedge az) reset_level = pix;

    always @(negedge sin) begin
        signal_level = pix;
        held         = table_value(CDS, reset_level - signal_level);
        hold_rate    = table_value(DROOP, reset_level - signal_level);
        kick         = table_value(KICK, reset_level - signal_level);
        hold_start   = $realtime;
    end

    function automatic real cds_output();
        if (sin)
            return table_value(CDS, reset_level - pix);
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
    // p2 follows the falling edge that registers the decision. Cs samples the
    // held output plus its kick from the level that the previous p2 left on
    // Cs (previous = 0 or 1, and 0.5 after the preset), and moves it less the
    // DAC level into Cint. A full-scale step overshoots by the settling excess,
    // read at the level moved by settle_state times the starting state, and
    // the OTA's finite gain leaks int_leak per cycle:
    //   v    = vcds + int_offset + kick(x) previous
    //   L    = v - d VFS
    //   u[k] = p u[k-1] + g L - excess(L + settle_state u[k-1])
    // In the preset cycle one unit takes the levels of a 1 and the other those
    // of a 0, so the step is that of the level v - VFS/2.

    real previous = 0.0;
    real level;

    always @(negedge clk) begin
        #1;
        if (int_rst) begin
            vint = int_reset;
        end else if (conv) begin
            level = cds_output() + int_offset + kick * previous - (half ? 0.5 * vfs : (decision ? vfs : 0.0));
            vint  = int_leak * vint + int_gain * level - table_value(SETTLE, level + settle_state * vint);
            previous = half ? 0.5 : real'(decision);
        end
    end

    always @(posedge int_rst) vint = int_reset;

    // ---------------------------------------------------------------- tables
    // Linear between the measured points and along the end segments beyond
    // them. The settling excess grows about exponentially with the level, so
    // between two of its points of one sign and at least SETTLE_FLOOR in size
    // it is read geometrically. Smaller points lie within the rig's noise.

    localparam real SETTLE_FLOOR = 50e-6;

    function automatic real table_value(input int index, input real at);
        int  first = index * POINTS;
        int  segment = first;
        real share;
        while (segment < first + table_size[index] - 2 && at > table_x[segment + 1])
            segment++;
        share = (at - table_x[segment]) / (table_x[segment + 1] - table_x[segment]);
        if (index == SETTLE && share >= 0.0 && share <= 1.0 && table_y[segment] * table_y[segment + 1] > 0.0
                && table_y[segment] * table_y[segment] >= SETTLE_FLOOR * SETTLE_FLOOR
                && table_y[segment + 1] * table_y[segment + 1] >= SETTLE_FLOOR * SETTLE_FLOOR)
            return table_y[segment] * (table_y[segment + 1] / table_y[segment]) ** share;
        return table_y[segment] + (table_y[segment + 1] - table_y[segment]) * share;
    endfunction

    // ---------------------------------------------------------------- parameter file

    localparam int PARAMETERS = 11;
    string required[PARAMETERS] = '{"cds_points", "kick_points", "droop_points", "settle_points", "vfs",
                                    "int_gain", "int_leak", "int_offset", "settle_state", "int_reset",
                                    "comp_offset"};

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

            if (index < TABLES) begin
                if (count < 4 || count % 2 != 0)
                    $fatal(1, "column_model: %s line %0d: %s needs 2 to %0d x y pairs", path, line_number, name, POINTS);
                for (int i = 0; i < count; i += 2) begin
                    if (i > 0 && values[i] <= values[i - 2])
                        $fatal(1, "column_model: %s line %0d: %s x values must rise", path, line_number, name);
                    table_x[index * POINTS + i / 2] = values[i];
                    table_y[index * POINTS + i / 2] = values[i + 1];
                end
                table_size[index] = count / 2;
            end else begin
                if (count != 1)
                    $fatal(1, "column_model: %s line %0d: %s takes one value", path, line_number, name);
                case (index)
                    4:       vfs = values[0];
                    5:       int_gain = values[0];
                    6:       int_leak = values[0];
                    7:       int_offset = values[0];
                    8:       settle_state = values[0];
                    9:       int_reset = values[0];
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
