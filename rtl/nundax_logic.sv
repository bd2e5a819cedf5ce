// Nundax start-up logic and modulator

`timescale 1ns / 1ps

// Band search keeps the modulator running, so the divided clock can reach 1.1 times the
// ring's top frequency over 16 (about 2.5 ns). The flow must constrain div_clk at that
// period, not at the 150 MHz it has in lock.
module nundax_logic #(
    parameter int BIAS_CYCLES   = 256,
    parameter int SETTLE_CYCLES = 64,
    parameter int SEARCH_CYCLES = 512,
    parameter int CAL_CYCLES    = 4096,
    parameter int WINDOW_CYCLES = 1024
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        vctrl_low,
    input  logic        vctrl_high,

    input  logic [2:0]  cfg_addr,
    input  logic [20:0] cfg_wdata,
    input  logic        cfg_we,
    output logic [20:0] cfg_rdata,

    output logic [3:0]  p,
    output logic [5:0]  band,
    output logic [6:0]  pump,
    output logic        cp_en,
    output logic [1:0]  preset,
    output logic        lock
);

    localparam logic [20:0] N_RESET    = {5'd22, 16'h6666};
    localparam logic [5:0]  BAND_RESET = 6'd32;
    localparam logic [6:0]  PUMP_RESET = 7'd39;

    logic        ref_rst_n, div_rst_n;
    logic [15:0] edge_count;
    logic        vctrl_low_sync, vctrl_high_sync;
    logic        detector_enable, lost;

    logic [20:0] ndiv_value, n_word;
    logic        ndiv_write, dither_en, auto_relock, band_override, pump_override;
    logic [5:0]  band_written;
    logic [6:0]  pump_written;
    logic [2:0]  state;
    logic        lost_set, band_fail_set, cal_fail_set, drift_set;

    logic [21:0] word_div;

    // Reset leaves each clock domain through its own synchroniser, so rst_n can be released
    // at any time.
    nundax_reset_sync ref_reset (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_n_out (ref_rst_n)
    );

    // configuration
    nundax_registers #(
        .N_RESET    (N_RESET),
        .BAND_RESET (BAND_RESET),
        .PUMP_RESET (PUMP_RESET)
    ) registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .cfg_addr      (cfg_addr),
        .cfg_wdata     (cfg_wdata),
        .cfg_we        (cfg_we),
        .cfg_rdata     (cfg_rdata),
        .ndiv_value    (ndiv_value),
        .ndiv_write    (ndiv_write),
        .dither_en     (dither_en),
        .auto_relock   (auto_relock),
        .band_override (band_override),
        .pump_override (pump_override),
        .band_written  (band_written),
        .pump_written  (pump_written),
        .band          (band),
        .pump          (pump),
        .lock          (lock),
        .state         (state),
        .lost_set      (lost_set),
        .band_fail_set (band_fail_set),
        .cal_fail_set  (cal_fail_set),
        .drift_set     (drift_set)
    );

    // start-up, band search, calibration and relock
    nundax_sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .SEARCH_CYCLES (SEARCH_CYCLES),
        .CAL_CYCLES    (CAL_CYCLES),
        .N_RESET       (N_RESET),
        .BAND_RESET    (BAND_RESET),
        .PUMP_RESET    (PUMP_RESET)
    ) sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .edge_count      (edge_count),
        .vctrl_low       (vctrl_low_sync),
        .vctrl_high      (vctrl_high_sync),
        .lock            (lock),
        .lost            (lost),
        .detector_enable (detector_enable),
        .ndiv_value      (ndiv_value),
        .ndiv_write      (ndiv_write),
        .auto_relock     (auto_relock),
        .band_override   (band_override),
        .pump_override   (pump_override),
        .band_written    (band_written),
        .pump_written    (pump_written),
        .n_word          (n_word),
        .band            (band),
        .pump            (pump),
        .cp_en           (cp_en),
        .preset          (preset),
        .state           (state),
        .lost_set        (lost_set),
        .band_fail_set   (band_fail_set),
        .cal_fail_set    (cal_fail_set),
        .drift_set       (drift_set)
    );

    nundax_lock_detect #(.WINDOW_CYCLES(WINDOW_CYCLES)) lock_detect (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (detector_enable),
        .edge_count (edge_count),
        .lock       (lock),
        .lost       (lost)
    );

    // comparators into the reference domain
    nundax_sync #(.WIDTH(2)) comparator_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({vctrl_high, vctrl_low}),
        .q     ({vctrl_high_sync, vctrl_low_sync})
    );

    // divided clock count into the reference domain
    nundax_edge_counter #(.WIDTH(16)) edge_counter (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .ref_clk   (ref_clk),
        .rst_n     (ref_rst_n),
        .count     (edge_count)
    );

    // N word and dither enable into the divided domain
    nundax_reset_sync div_reset (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .rst_n_out (div_rst_n)
    );

    nundax_handshake #(
        .WIDTH (22),
        .RESET ({1'b1, N_RESET})
    ) word_handshake (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .source_data  ({dither_en, n_word}),
        .target_clk   (div_clk),
        .target_rst_n (div_rst_n),
        .target_data  (word_div)
    );

    nundax_mash #(.WIDTH(16)) mash (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .n_int     (word_div[20:16]),
        .n_frac    (word_div[15:0]),
        .dither_en (word_div[21]),
        .p         (p),
        .y         (),
        .bound_hit ()
    );

endmodule
