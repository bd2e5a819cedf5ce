// Start-up logic closed around the loop model

`timescale 1ns / 1fs

module nundax_logic_loop_tb #(
    parameter        PARAMETER_FILE = "",
    parameter int    RATIO          = 1468006,
    parameter int    CYCLES         = 60000
);
    localparam real REFERENCE_NS = 8.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk, vctrl_low, vctrl_high, cp_en, lock;
    logic [1:0]  preset;
    logic [3:0]  p;
    logic [5:0]  band;
    logic [6:0]  pump;
    logic [2:0]  cfg_addr = 3'd0;
    logic [20:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    logic [20:0] cfg_rdata;
    real         vctrl, ring_hz;
    int          cycle = 0;

    nundax_analog_model #(.PARAMETERS(PARAMETER_FILE)) analog (
        .ref_clk    (ref_clk),
        .cp_en      (cp_en),
        .preset     (preset),
        .pump       (pump),
        .band       (band),
        .p          (p),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .vctrl      (vctrl),
        .ring_hz    (ring_hz)
    );

    nundax_logic logic_block (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .cfg_addr   (cfg_addr),
        .cfg_wdata  (cfg_wdata),
        .cfg_we     (cfg_we),
        .cfg_rdata  (cfg_rdata),
        .p          (p),
        .band       (band),
        .pump       (pump),
        .cp_en      (cp_en),
        .preset     (preset),
        .lock       (lock)
    );

    initial forever #(REFERENCE_NS / 2) ref_clk = ~ref_clk;

    // Write NDIV just after reset, then wait for lock and read the status
    always @(posedge ref_clk) begin
        cycle++;
        if (cycle == 4) rst_n <= 1'b1;
        cfg_we <= cycle == 8;
        cfg_addr <= cycle == 8 ? 3'd0 : 3'd4;
        cfg_wdata <= 21'(RATIO);
        if (lock && cycle > 16) begin
            $display("locked cycle %0d band %0d pump %0d vctrl %.5f status %0h", cycle, band, pump, vctrl, cfg_rdata);
            $finish;
        end
        if (cycle > CYCLES) begin
            $display("unlocked cycle %0d band %0d pump %0d vctrl %.5f status %0h", cycle, band, pump, vctrl, cfg_rdata);
            $finish;
        end
    end
endmodule
