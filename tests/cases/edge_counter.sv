// Rising-edge counter for the co-simulation edge test

`timescale 1ns / 1ps

module edge_counter (
    input  logic [0:0] in,
    output logic [7:0] out
);

    initial out = '0;

    always @(posedge in[0])
        out <= out + 8'd1;

endmodule
