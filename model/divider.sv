// Divider model

`timescale 1ns / 1fs

// Programmable divider from the buffered tap to div_clk
module nundax_divider_model;
    real delay_ns;
    real sample_cycles;

    // The division starts at a rising edge. The cells read p and div_clk falls 8 ring cycles in,
    // which holds each level at least 1.5 ns up to 5.3 GHz.
    task automatic defaults();
        delay_ns = 0.231;
        sample_cycles = 8.0;
    endtask
endmodule
