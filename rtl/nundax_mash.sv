// MASH 1-1-1 modulator with LSB dither

`timescale 1ns / 1ps

module nundax_mash #(
    parameter int         WIDTH     = 16,
    parameter int         SEED      = 1,
    parameter logic [7:0] LFSR_SEED = 8'h5A,
    parameter logic [3:0] P_RESET   = 4'd6
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        n_int,
    input  logic [WIDTH-1:0]  n_frac,
    input  logic              dither_en,
    output logic [3:0]        p,
    output logic signed [3:0] y,
    output logic              bound_hit
);

    localparam logic signed [6:0] MODULUS_MIN = 7'sd16;
    localparam logic signed [6:0] MODULUS_MAX = 7'sd31;

    // An even first seed lets the undithered period collapse for even inputs. The odd
    // seed is the condition of "Reducing the hardware and quantization noise power of
    // digital delta-sigma modulators, with an implementation in VHDL" (section 2-2).
    if (SEED % 2 == 0) begin : g_even_seed
        $error("nundax_mash: SEED must be odd");
    end
    if (LFSR_SEED == 8'h00) begin : g_lfsr_lockup
        $error("nundax_mash: LFSR_SEED must be non-zero");
    end

    logic [WIDTH-1:0] s1, s2, s3;
    logic             c1_q1, c1_q2, c2_q1, c2_q2, c3_q1, c3_q2;
    logic [7:0]       lfsr;

    // Dither enters the carry-in of stages two and three as in "Design of a digital
    // sigma-delta modulator free of spurious tones with effective random dither"
    // (section 4). Bit 7 is bit 0 delayed by seven cycles.
    logic dither2, dither3;
    assign dither2 = dither_en & lfsr[0];
    assign dither3 = dither_en & lfsr[7];

    // Each stage adds the previous stage's registered error, which keeps one adder on
    // every path. The cancellation network delays c1 by two cycles and c2 by one to match.
    logic [WIDTH:0] sum1, sum2, sum3;
    assign sum1 = {1'b0, s1} + {1'b0, n_frac};
    assign sum2 = {1'b0, s2} + {1'b0, s1} + (WIDTH + 1)'(dither2);
    assign sum3 = {1'b0, s3} + {1'b0, s2} + (WIDTH + 1)'(dither3);

    // noise cancellation
    logic signed [3:0] y_next;
    assign y_next = 4'(c1_q2) + 4'(c2_q1) - 4'(c2_q2)
                  + 4'(sum3[WIDTH]) - 4'({c3_q1, 1'b0}) + 4'(c3_q2);

    // bound to the divider range
    logic signed [6:0] modulus;
    logic              below, above;
    logic [3:0]        p_next;
    assign modulus = $signed({2'b00, n_int}) + 7'(y_next);
    assign below   = modulus < MODULUS_MIN;
    assign above   = modulus > MODULUS_MAX;
    assign p_next  = below ? 4'd0 : above ? 4'd15 : modulus[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1        <= WIDTH'(SEED);
            s2        <= '0;
            s3        <= '0;
            c1_q1     <= 1'b0;
            c1_q2     <= 1'b0;
            c2_q1     <= 1'b0;
            c2_q2     <= 1'b0;
            c3_q1     <= 1'b0;
            c3_q2     <= 1'b0;
            lfsr      <= LFSR_SEED;
            y         <= '0;
            p         <= P_RESET;
            bound_hit <= 1'b0;
        end else begin
            s1        <= sum1[WIDTH-1:0];
            s2        <= sum2[WIDTH-1:0];
            s3        <= sum3[WIDTH-1:0];
            c1_q1     <= sum1[WIDTH];
            c1_q2     <= c1_q1;
            c2_q1     <= sum2[WIDTH];
            c2_q2     <= c2_q1;
            c3_q1     <= sum3[WIDTH];
            c3_q2     <= c3_q1;
            y         <= y_next;
            p         <= p_next;
            bound_hit <= below | above;

            // x^8 + x^6 + x^5 + x^4 + 1, maximal length, held while dither is off
            if (dither_en)
                lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        end
    end

endmodule
