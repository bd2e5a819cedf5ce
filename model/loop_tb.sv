// Loop model testbench

`timescale 1ns / 1fs

module nundax_loop_tb #(
    parameter        PARAMETER_FILE = "",
    parameter        RECORD     = "loop_record.txt",
    parameter int    BAND       = 35,
    parameter int    PUMP       = 28,
    parameter int    DITHER     = 1,
    parameter int    RELEASE    = 256,
    parameter int    CYCLES     = 4000,
    parameter int    RATIO_0    = 1468006,
    parameter int    RATIO_1    = 1468006,
    parameter int    RATIO_2    = 1468006,
    parameter int    CHANGE_1   = 1000000,
    parameter int    CHANGE_2   = 1000000,
    parameter int    FINE_FROM  = 1000000,
    parameter int    FINE_TO    = 1000000,
    parameter real   FINE_NS    = 0.5
);
    // Ratios are N x 65536, 5 integer and 16 fraction bits
    localparam real REFERENCE_NS = 8.0;

    logic       ref_clk = 1'b0;
    logic       cp_en = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] preset = 2'b10;
    logic [3:0] p;
    logic       div_clk, vctrl_low, vctrl_high;
    logic [20:0] ratio = 21'(RATIO_0);
    real        vctrl, ring_hz;
    int         cycle = 0;
    int         record;

    nundax_analog_model #(.PARAMETERS(PARAMETER_FILE)) dut (
        .ref_clk    (ref_clk),
        .cp_en      (cp_en),
        .preset     (preset),
        .pump       (7'(PUMP)),
        .band       (6'(BAND)),
        .p          (p),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .vctrl      (vctrl),
        .ring_hz    (ring_hz)
    );

    nundax_mash #(.WIDTH(16)) mash (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .n_int     (ratio[20:16]),
        .n_frac    (ratio[15:0]),
        .dither_en (DITHER != 0),
        .p         (p),
        .y         (),
        .bound_hit ()
    );

    // Run the reference
    initial begin
        record = $fopen(RECORD, "w");
        if (record == 0) $fatal(1, "nundax_loop_tb: cannot write %s", RECORD);
        forever #(REFERENCE_NS / 2) ref_clk = ~ref_clk;
    end

    // Sequence: modulator out of reset, then preset released and pump enabled
    always @(posedge ref_clk) begin
        cycle++;
        if (cycle == 64) rst_n <= 1'b1;
        if (cycle == RELEASE) begin
            preset <= 2'b00;
            cp_en <= 1'b1;
        end
        if (cycle == CHANGE_1) ratio <= 21'(RATIO_1);
        if (cycle == CHANGE_2) ratio <= 21'(RATIO_2);
        if (cycle > CYCLES) begin
            $fclose(record);
            $finish;
        end
    end

    // Log each reference edge with the ring phase, and each divided edge with its modulus
    always @(negedge ref_clk)
        $fwrite(record, "r %0d %.6f %.9f %.6f %0d\n", cycle, dut.reference_ns, dut.reference_phase, vctrl, ratio);

    always @(posedge div_clk)
        $fwrite(record, "d %.6f %0d\n", $realtime, dut.modulus);

    // Sample the ring phase finely over the jitter window
    initial begin
        wait (cycle == FINE_FROM);
        while (cycle < FINE_TO) begin
            dut.advance();
            $fwrite(record, "f %.6f %.9f\n", $realtime, dut.phase);
            #(FINE_NS);
        end
    end
endmodule
