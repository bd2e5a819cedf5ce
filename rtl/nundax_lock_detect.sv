// Lock detector

`timescale 1ns / 1ps

module nundax_lock_detect #(
    parameter int WINDOW_CYCLES = 1024,
    parameter int LOCK_WINDOWS  = 8,
    parameter int LOCK_SPAN     = 1,
    parameter int LOST_SPAN     = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] edge_count,
    output logic        lock,
    output logic        lost
);

    localparam int SUM_LIMIT = 127;

    logic [10:0]       timer;
    logic [15:0]       window_start;
    logic [3:0]        good_windows;
    logic signed [7:0] sum;
    logic signed [16:0] difference, sum_next;
    logic              window_end;

    assign window_end = timer == 11'(WINDOW_CYCLES - 1);

    // Add up each window's count against the reference so that a steady slip grows the sum.
    // The sum is a phase in divided cycles, and the count's own quantisation never accumulates.
    assign difference = $signed({1'b0, edge_count - window_start}) - 17'(WINDOW_CYCLES);
    assign sum_next   = 17'(sum) + difference;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            window_start <= '0;
            good_windows <= '0;
            sum          <= '0;
            lock         <= 1'b0;
            lost         <= 1'b0;
        end else if (!enable) begin
            timer        <= '0;
            window_start <= edge_count;
            good_windows <= '0;
            sum          <= '0;
            lock         <= 1'b0;
            lost         <= 1'b0;
        end else begin
            lost  <= 1'b0;
            timer <= window_end ? '0 : timer + 1'b1;

            if (window_end) begin
                window_start <= edge_count;

                // hunt: start the sum again whenever it leaves the lock span
                if (!lock) begin
                    if (sum_next >= -LOCK_SPAN && sum_next <= LOCK_SPAN) begin
                        sum          <= 8'(sum_next);
                        good_windows <= good_windows + 1'b1;
                        if (good_windows == 4'(LOCK_WINDOWS - 1))
                            lock <= 1'b1;
                    end else begin
                        sum          <= '0;
                        good_windows <= '0;
                    end

                // locked: report a slip beyond the lost span
                end else if (sum_next < -LOST_SPAN || sum_next > LOST_SPAN) begin
                    lock         <= 1'b0;
                    lost         <= 1'b1;
                    sum          <= '0;
                    good_windows <= '0;
                end else begin
                    sum <= 8'(sum_next);
                end
            end
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n) begin
            assert (!(lock && lost)) else $error("nundax_lock_detect: lock and lost together");
            assert (sum >= -SUM_LIMIT && sum <= SUM_LIMIT) else $error("nundax_lock_detect: sum out of range");
            if (lock)
                assert (sum >= -LOST_SPAN && sum <= LOST_SPAN)
                    else $error("nundax_lock_detect: locked with the sum at %0d", sum);
        end
    end
`endif

endmodule
