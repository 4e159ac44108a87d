// ---------------------------------------------------------------- column_cosim.sv
// column_logic with one input and one output vector for d_cosim

`timescale 1ns / 1ps

module column_cosim (
    input  logic [6:0]  controls,
    output logic [18:0] results
);

    column_logic logic_core (
        .clk      (controls[6]),
        .rst_n    (controls[5]),
        .start    (controls[4]),
        .len      (controls[3:2]),
        .slow_cds (controls[1]),
        .q        (controls[0]),
        .decision (results[18]),
        .rowrst   (results[17]),
        .rowtx    (results[16]),
        .az       (results[15]),
        .sin      (results[14]),
        .int_rst  (results[13]),
        .conv     (results[12]),
        .half     (results[11]),
        .done     (results[10]),
        .d        (results[9:0])
    );

endmodule
