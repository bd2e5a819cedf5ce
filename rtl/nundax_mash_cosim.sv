// MASH wrapper for ngspice d_cosim

`timescale 1ns / 1ps

module nundax_mash_cosim #(
    parameter int N_INT  = 22,
    parameter int N_FRAC = 26214
) (
    input  logic [2:0] in,
    output logic [4:0] out
);

    // d_cosim maps the first node of each vector to its MSB
    nundax_mash #(.WIDTH(16)) mash (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .dither_en (in[2]),
        .n_int     (5'(N_INT)),
        .n_frac    (16'(N_FRAC)),
        .p         (out[3:0]),
        .y         (),
        .bound_hit (out[4])
    );

endmodule
