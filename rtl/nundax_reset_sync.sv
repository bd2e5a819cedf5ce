// Reset synchroniser

`timescale 1ns / 1ps

module nundax_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    logic meta;

    // assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta      <= 1'b0;
            rst_n_out <= 1'b0;
        end else begin
            meta      <= 1'b1;
            rst_n_out <= meta;
        end
    end

endmodule
