// Analog stand-in for the logic testbench

`timescale 1ns / 1ps

// The testbench reaches this model's ring option through its own names, not the block models'.
`define NUNDAX_ANALOG_STANDIN

// Typical figures only: 64 bands 1.8% apart with band 35 at 2.8 GHz at v_mid, 10%/V of
// tuning, the replica presets at v_mid and 0.2 V either side, and the loop filter of the
// plan. The detector's charge is applied at the end of each pulse, and the ring's phase
// follows at the next divided edge.
module nundax_analog_model #(
    parameter string PARAMETERS = "",
    parameter real   RING_ERROR = 0.0
) (
    input  logic       ref_clk,
    input  logic       cp_en,
    input  logic [1:0] preset,
    input  logic [6:0] pump,
    input  logic [5:0] band,
    input  logic [3:0] p,
    output logic       div_clk,
    output logic       vctrl_low,
    output logic       vctrl_high,
    output real        vctrl,
    output real        ring_hz
);

    localparam real REFERENCE_NS = 8.0;
    localparam real BAND_35_HZ   = 2.8e9;
    localparam real BAND_STEP    = 0.018;
    localparam real TUNING       = 0.10;
    localparam real V_MID        = 1.2;
    localparam real V_SPAN       = 0.2;
    localparam real I_UNIT       = 1.25e-6;
    localparam real R1           = 14.6e3;
    localparam real C_TOTAL      = 57.2e-12;
    localparam real PRESET_NS    = 50.0;
    localparam real LOW_TRIP     = 0.78;
    localparam real HIGH_TRIP    = 1.62;
    localparam real HYSTERESIS   = 0.02;
    localparam real VDDA         = 2.5;

    // band 32 against band 31, which the testbench's ring option changes
    real carry_step = BAND_STEP;

    real capacitor = V_MID;
    real advance   = 0.0;
    real pulse_start;
    int  detector  = 0;

    initial begin
        if (PARAMETERS != "")
            $fatal(1, "analog stand-in: built-in typical figures only, no parameter file");
    end

    function automatic real band_hz(input logic [5:0] code, input real volts);
        band_hz = BAND_35_HZ * (1.0 + BAND_STEP) ** ($itor(code) - 35.0)
                * (1.0 + TUNING * (volts - V_MID)) * (1.0 + RING_ERROR)
                * (code >= 6'd32 ? (1.0 + carry_step) / (1.0 + BAND_STEP) : 1.0);
    endfunction

    // pump charge for a pulse of the given length, signed up positive
    task automatic pump_charge(input real seconds);
        real current;
        current   = ($itor(pump) + 1.0) * I_UNIT;
        capacitor = capacitor + current * seconds / C_TOTAL;
        advance   = advance + band_hz(band, capacitor) * TUNING * current * R1 * seconds;
    endtask

    // presets and the reference side of the detector
    always @(posedge ref_clk) begin
        if (preset != 2'b00) begin
            capacitor = capacitor + ((preset == 2'b01 ? V_MID - V_SPAN : preset == 2'b11 ? V_MID + V_SPAN : V_MID)
                        - capacitor) * (1.0 - $exp(-REFERENCE_NS / PRESET_NS));
            detector  = 0;
            advance   = 0.0;
        end else if (!cp_en) begin
            detector = 0;
        end else if (detector == 0) begin
            detector    = 1;
            pulse_start = $realtime;
        end else if (detector == -1) begin
            pump_charge(-($realtime - pulse_start) * 1e-9);
            detector = 0;
        end
        if (capacitor < 0.0) capacitor = 0.0;
        if (capacitor > VDDA) capacitor = VDDA;
    end

    // divided side of the detector
    always @(posedge div_clk) begin
        if (cp_en && preset == 2'b00) begin
            if (detector == 0) begin
                detector    = -1;
                pulse_start = $realtime;
            end else if (detector == 1) begin
                pump_charge(($realtime - pulse_start) * 1e-9);
                detector = 0;
            end
        end
    end

    // divider: one division of 16 + p ring cycles, less the phase the pump's resistor added
    real period_ns;
    initial begin
        div_clk = 1'b0;
        forever begin
            #0.01;
            ring_hz   = band_hz(band, capacitor);
            period_ns = (16.0 + $itor(p) - advance) / ring_hz * 1e9;
            advance   = 0.0;
            #(period_ns / 2.0 - 0.01) div_clk = 1'b0;
            #(period_ns / 2.0) div_clk = 1'b1;
        end
    end

    // window comparators with hysteresis
    always @(posedge ref_clk) begin
        vctrl = capacitor;
        if (capacitor < LOW_TRIP) vctrl_low = 1'b1;
        else if (capacitor > LOW_TRIP + HYSTERESIS) vctrl_low = 1'b0;
        if (capacitor > HIGH_TRIP) vctrl_high = 1'b1;
        else if (capacitor < HIGH_TRIP - HYSTERESIS) vctrl_high = 1'b0;
    end

    initial begin
        vctrl      = V_MID;
        ring_hz    = band_hz(band, V_MID);
        vctrl_low  = 1'b0;
        vctrl_high = 1'b0;
    end

endmodule
