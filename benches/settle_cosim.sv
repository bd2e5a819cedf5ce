// Settling-run logic for ngspice co-simulation: the loop bench logic around a behavioural divider

`timescale 1ns / 1fs

// The divider counts the behavioural ring's rising edges. Like the transistor divider, it takes the word on
// the program pins at each divided edge, which the modulator wrote one edge earlier, and holds its output low
// for the last LOW_CYCLES ring cycles of each division (the hold latch of the divider's output converter).
// Its clock-to-output time is the logic's, set by d_cosim's delay.
module nundax_settle_cosim #(
    parameter int  LOW_CYCLES = 7,
    parameter real RELEASE_NS = 90.0
) (
    input  logic [0:0] in,
    output logic [9:0] out
);

    // d_cosim maps the first node of a vector to its most significant bit:
    // out = {div_out, bound_hit, preset[1:0], cp_en, ref_clk, p[3:0]}
    logic       ring_clk;
    logic       div_clk = 1'b0;
    logic [8:0] logic_out;
    logic [4:0] modulus = 5'd16;
    logic [4:0] count = 5'd0;

    assign ring_clk = in[0];
    assign out = {div_clk, logic_out};

    nundax_loop_cosim #(.RELEASE_NS(RELEASE_NS)) loop_logic (
        .in  (div_clk),
        .out (logic_out)
    );

    always @(posedge ring_clk) begin
        if (count + 5'd1 == modulus) begin
            // the modulator's word is unknown until its first clock, which leaves its reset
            modulus = $isunknown(logic_out[3:0]) ? 5'd16 : 5'd16 + logic_out[3:0];
            count = 5'd0;
            div_clk = 1'b1;
        end else begin
            count = count + 5'd1;
            if (count == modulus - 5'(LOW_CYCLES))
                div_clk = 1'b0;
        end
    end

endmodule
