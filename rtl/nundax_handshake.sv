// Toggle handshake into another clock domain

`timescale 1ns / 1ps

module nundax_handshake #(
    parameter int               WIDTH = 22,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data
);

    logic [WIDTH-1:0] held;
    logic             request, acknowledge, acknowledge_sync;
    logic             request_sync;

    // Hold the word and toggle the request when the last one has been taken. The word only
    // changes while request and acknowledge agree, so the target never samples it moving.
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held    <= RESET;
            request <= 1'b0;
        end else if (request == acknowledge_sync && source_data != held) begin
            held    <= source_data;
            request <= ~request;
        end
    end

    nundax_sync request_synchroniser (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    // take the word on a request toggle
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            target_data <= RESET;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            target_data <= held;
            acknowledge <= request_sync;
        end
    end

    nundax_sync acknowledge_synchroniser (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

`ifndef SYNTHESIS
    logic [WIDTH-1:0] held_before;
    logic             busy_before;

    always @(posedge source_clk) begin
        held_before <= held;
        busy_before <= request != acknowledge_sync;
        if (source_rst_n && busy_before)
            assert (held == held_before)
                else $error("nundax_handshake: word changed while the target may sample it");
    end
`endif

endmodule
