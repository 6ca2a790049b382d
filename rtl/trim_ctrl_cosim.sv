// derelax trim search for d_cosim

`timescale 1ns/1ps

// Bit order: in = {range_select, en, rst_n, cal, clk_osc, xtal}, out = {done, code[6:0]}
module trim_ctrl_cosim (
    input  logic [5:0] in,
    output logic [7:0] out
);

    trim_ctrl trim (
        .xtal         (in[0]),
        .clk_osc      (in[1]),
        .cal          (in[2]),
        .rst_n        (in[3]),
        .en           (in[4]),
        .range_select (in[5]),
        .code         (out[6:0]),
        .done         (out[7])
    );

endmodule
