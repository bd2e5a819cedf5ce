// Sequential restoring divider

`timescale 1ns / 1ps

module nundax_divide #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             done
);

    logic [WIDTH-1:0]   remainder_bits;
    logic [WIDTH:0]     remainder, shifted;
    logic [WIDTH-1:0]   divisor_held;
    logic [$clog2(WIDTH+1)-1:0] steps;
    logic               busy;

    assign shifted = {remainder[WIDTH-1:0], remainder_bits[WIDTH-1]};

    // one quotient bit a cycle, most significant first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder      <= '0;
            remainder_bits <= '0;
            divisor_held   <= '0;
            quotient       <= '0;
            steps          <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder      <= '0;
                remainder_bits <= dividend;
                divisor_held   <= divisor;
                quotient       <= '0;
                steps          <= '0;
                busy           <= 1'b1;
            end else if (busy) begin
                remainder_bits <= remainder_bits << 1;
                if (shifted >= {1'b0, divisor_held}) begin
                    remainder <= shifted - {1'b0, divisor_held};
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted;
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                steps <= steps + 1'b1;
                if (steps == WIDTH - 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && start)
            assert (divisor != 0) else $error("nundax_divide: division by zero");
    end
`endif

endmodule
