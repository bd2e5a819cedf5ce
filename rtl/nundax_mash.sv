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
    if ((SEED >> (WIDTH / 2)) != 0) begin : g_wide_seed
        $error("nundax_mash: SEED must fit the lower half of the accumulator");
    end
    if (LFSR_SEED == 8'h00) begin : g_lfsr_lockup
        $error("nundax_mash: LFSR_SEED must be non-zero");
    end

    // Each accumulator is split in two halves with a registered carry between them, so
    // that one half-width adder sits on every path at div_clk's period. The upper halves
    // work one cycle behind the lower ones on the upper half of the same input, so the
    // carries, y, p and bound_hit come out exactly as from whole adders, one cycle later.
    // In the first cycle after reset the upper halves add zeros and hold, and p is n_int
    // bounded.
    localparam int LOW  = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;

    logic [LOW-1:0]  s1_low, s2_low, s3_low;
    logic [HIGH-1:0] s1_high, s2_high, s3_high;
    logic            carry1, carry2, carry3;
    logic [HIGH-1:0] frac_high;
    logic            primed;
    logic            c1_q1, c1_q2, c2_q1, c2_q2, c3_q1, c3_q2;
    logic [7:0]      lfsr;

    // Dither enters the carry-in of stages two and three as in "Design of a digital
    // sigma-delta modulator free of spurious tones with effective random dither"
    // (section 4). Bit 7 is bit 0 delayed by seven cycles.
    logic dither2, dither3;
    assign dither2 = dither_en & lfsr[0];
    assign dither3 = dither_en & lfsr[7];

    // Each stage adds the previous stage's registered error. The cancellation network
    // delays c1 by two cycles and c2 by one to match.
    logic [LOW:0]  low1, low2, low3;
    logic [HIGH:0] high1, high2, high3;
    assign low1  = {1'b0, s1_low} + {1'b0, n_frac[LOW-1:0]};
    assign low2  = {1'b0, s2_low} + {1'b0, s1_low} + (LOW + 1)'(dither2);
    assign low3  = {1'b0, s3_low} + {1'b0, s2_low} + (LOW + 1)'(dither3);
    assign high1 = {1'b0, s1_high} + {1'b0, frac_high} + (HIGH + 1)'(carry1);
    assign high2 = {1'b0, s2_high} + {1'b0, s1_high} + (HIGH + 1)'(carry2);
    assign high3 = {1'b0, s3_high} + {1'b0, s2_high} + (HIGH + 1)'(carry3);

    logic c3;
    assign c3 = high3[HIGH];

    // bound to the divider range, as {bound_hit, p}
    function automatic logic [4:0] bounded(input logic signed [6:0] modulus);
        if (modulus < MODULUS_MIN)
            return {1'b1, 4'd0};
        if (modulus > MODULUS_MAX)
            return {1'b1, 4'd15};
        return {1'b0, modulus[3:0]};
    endfunction

    // The cancellation network and the bound are worked out for both values of the last
    // stage's carry, which then picks one. The bases hold the carries that are two cycles
    // old, and n_int for the modulus, added a cycle ahead. That leaves the upper adder's
    // carry chain and a multiplexer as the only deep path to p.
    logic signed [6:0] modulus_base, modulus_held, modulus_carried;
    logic signed [3:0] y_base, y_held, y_carried;
    logic [4:0]        bound_held, bound_carried, bound_first;
    assign y_held          = y_base + 4'(c2_q1) - 4'({c3_q1, 1'b0});
    assign y_carried       = y_held + 4'sd1;
    assign modulus_held    = modulus_base + 7'(c2_q1) - 7'({c3_q1, 1'b0});
    assign modulus_carried = modulus_held + 7'sd1;
    assign bound_held      = bounded(modulus_held);
    assign bound_carried   = bounded(modulus_carried);
    assign bound_first     = bounded($signed({2'b00, n_int}));

    // Both outcomes are registered with the last carry, and the carry picks one after the
    // flops, so the upper adder's carry chain ends at a flop rather than running on through
    // the multiplexer. The outputs change once a cycle, from flops of the same edge.
    logic [4:0]        pick_held, pick_carried;
    logic signed [3:0] y_held_q, y_carried_q;
    logic              c3_q0;
    assign y                = c3_q0 ? y_carried_q : y_held_q;
    assign {bound_hit, p}   = c3_q0 ? pick_carried : pick_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1_low       <= LOW'(SEED);
            s2_low       <= '0;
            s3_low       <= '0;
            s1_high      <= '0;
            s2_high      <= '0;
            s3_high      <= '0;
            carry1       <= 1'b0;
            carry2       <= 1'b0;
            carry3       <= 1'b0;
            frac_high    <= '0;
            y_base       <= '0;
            modulus_base <= '0;
            primed       <= 1'b0;
            c1_q1        <= 1'b0;
            c1_q2        <= 1'b0;
            c2_q1        <= 1'b0;
            c2_q2        <= 1'b0;
            c3_q1        <= 1'b0;
            c3_q2        <= 1'b0;
            lfsr         <= LFSR_SEED;
            y_held_q     <= '0;
            y_carried_q  <= '0;
            pick_held    <= {1'b0, P_RESET};
            pick_carried <= {1'b0, P_RESET};
            c3_q0        <= 1'b0;
        end else begin
            s1_low       <= low1[LOW-1:0];
            s2_low       <= low2[LOW-1:0];
            s3_low       <= low3[LOW-1:0];
            carry1       <= low1[LOW];
            carry2       <= low2[LOW];
            carry3       <= low3[LOW];
            frac_high    <= n_frac[WIDTH-1:LOW];
            y_base       <= 4'(c1_q1) - 4'(c2_q1) + 4'(c3_q1);
            modulus_base <= $signed({2'b00, n_int}) + 7'(c1_q1) - 7'(c2_q1) + 7'(c3_q1);
            primed       <= 1'b1;
            s1_high      <= high1[HIGH-1:0];
            s2_high      <= high2[HIGH-1:0];
            s3_high      <= high3[HIGH-1:0];
            c1_q1        <= high1[HIGH];
            c1_q2        <= c1_q1;
            c2_q1        <= high2[HIGH];
            c2_q2        <= c2_q1;
            c3_q1        <= high3[HIGH];
            c3_q2        <= c3_q1;
            y_held_q     <= y_held;
            y_carried_q  <= y_carried;
            pick_held    <= primed ? bound_held : bound_first;
            pick_carried <= primed ? bound_carried : bound_first;
            c3_q0        <= c3;

            // x^8 + x^6 + x^5 + x^4 + 1, maximal length, held while dither is off
            if (dither_en)
                lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        end
    end

    // Whole states in step with y for the testbenches, which synthesis drops unused
    logic [LOW-1:0]   s1_low_held, s2_low_held, s3_low_held;
    logic [WIDTH-1:0] s1, s2, s3;
    always_ff @(posedge clk) begin
        s1_low_held <= s1_low;
        s2_low_held <= s2_low;
        s3_low_held <= s3_low;
    end
    assign s1 = {s1_high, primed ? s1_low_held : s1_low};
    assign s2 = {s2_high, primed ? s2_low_held : s2_low};
    assign s3 = {s3_high, primed ? s3_low_held : s3_low};

endmodule
