// Divided clock edge count in the reference domain

`timescale 1ns / 1ps

module nundax_edge_counter #(
    parameter int WIDTH = 16
) (
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary, gray, gray_sync, binary_next, decoded;

    // Count in binary and register the Gray code, so that exactly one bit moves at each
    // div_clk edge. The Gray bus needs a skew limit below the fastest div_clk period in the
    // flow, because div_clk can run faster than ref_clk during band search.
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    nundax_sync #(.WIDTH(WIDTH)) gray_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    // decode Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : g_decode
        assign decoded[i] = ^gray_sync[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
