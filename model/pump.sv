// Charge pump model

`timescale 1ns / 1fs

// Pump with its offset source, preset generator and window comparators
module nundax_pump_model;
    localparam int MAX_CODES = 8;
    localparam int MAX_POINTS = 8;

    // Scale the currents with ib_cp over this share only, where the DAC mirrors stay linear
    localparam real IB_CP_TOLERANCE = 0.1;

    real volts [0:MAX_POINTS-1];
    real codes [0:MAX_CODES-1];
    real up [0:MAX_CODES*MAX_POINTS-1];
    real down [0:MAX_CODES*MAX_POINTS-1];
    int  points, code_count, up_rows, down_rows;
    real offset_a;
    real vdd;
    real preset_lo, preset_mid, preset_hi, preset_tau_ns;
    real low_threshold, high_threshold, hysteresis;
    real ib_cp;
    real scale = 1.0;

    // Set the typical figures: 1.25 uA a unit, 1% slope across the window in opposite senses
    task automatic defaults();
        vdd = 2.5;
        preset_mid = 0.48 * vdd;
        preset_lo = preset_mid - 0.2;
        preset_hi = preset_mid + 0.2;
        preset_tau_ns = 150.0;
        low_threshold = 0.8;
        high_threshold = 1.55;
        hysteresis = 0.02;
        offset_a = 0.0;
        ib_cp = 50.27e-6;
        points = 2;
        volts[0] = 0.7;
        volts[1] = 1.65;
        code_count = 1;
        up_rows = 1;
        down_rows = 1;
        codes[0] = 39.0;
        up[0] = 40 * 1.25e-6 * 1.005;
        up[1] = 40 * 1.25e-6 * 0.995;
        down[0] = 40 * 1.25e-6 * 0.995;
        down[1] = 40 * 1.25e-6 * 1.005;
    endtask

    // Take the scale from the bias cell's ib_cp against the one the tables were measured with
    task automatic follow(input real bias_ib_cp);
        scale = bias_ib_cp / ib_cp;
        if (!(scale > 1.0 - IB_CP_TOLERANCE && scale < 1.0 + IB_CP_TOLERANCE))
            $error("pump model: ib_cp %.3f uA is more than %.0f%% from the pump fit's %.3f uA",
                   bias_ib_cp * 1e6, IB_CP_TOLERANCE * 100.0, ib_cp * 1e6);
    endtask

    // Interpolate one table row linearly in vctrl, held at the ends
    function automatic real row(input int which, input int index, input real v);
        int k;
        real share, left, right;
        if (v <= volts[0]) return which ? down[index * MAX_POINTS] : up[index * MAX_POINTS];
        if (v >= volts[points - 1])
            return which ? down[index * MAX_POINTS + points - 1] : up[index * MAX_POINTS + points - 1];
        k = 0;
        while (v > volts[k + 1]) k++;
        share = (v - volts[k]) / (volts[k + 1] - volts[k]);
        left = which ? down[index * MAX_POINTS + k] : up[index * MAX_POINTS + k];
        right = which ? down[index * MAX_POINTS + k + 1] : up[index * MAX_POINTS + k + 1];
        return left + share * (right - left);
    endfunction

    // Current of one side at a code as fitted, per unit interpolated between the measured codes
    function automatic real fitted_a(input int which, input logic [6:0] code, input real v);
        int k;
        real units, share, left, right, headroom, current;
        if ($isunknown(code)) return 0.0;
        units = code + 1.0;
        if (code_count == 1 || code <= codes[0]) begin
            left = row(which, 0, v) / (codes[0] + 1.0);
            current = units * left;
        end else if (code >= codes[code_count - 1]) begin
            current = units * row(which, code_count - 1, v) / (codes[code_count - 1] + 1.0);
        end else begin
            k = 0;
            while (code > codes[k + 1]) k++;
            share = (code - codes[k]) / (codes[k + 1] - codes[k]);
            left = row(which, k, v) / (codes[k] + 1.0);
            right = row(which, k + 1, v) / (codes[k + 1] + 1.0);
            current = units * (left + share * (right - left));
        end

        // Roll the current off within 0.35 V of its rail, where the pump's mirrors leave saturation
        headroom = which ? v / 0.35 : (vdd - v) / 0.35;
        if (headroom < 1.0) current = current * (headroom > 0.0 ? headroom : 0.0);
        return current;
    endfunction

    function automatic real up_a(input logic [6:0] code, input real v);
        return scale * fitted_a(0, code, v);
    endfunction

    function automatic real down_a(input logic [6:0] code, input real v);
        return scale * fitted_a(1, code, v);
    endfunction

    function automatic real offset_now_a();
        return scale * offset_a;
    endfunction

    // Replica levels, whose span follows the unit current
    function automatic real preset_level(input logic [1:0] preset);
        case (preset)
            2'b01: return preset_mid - scale * (preset_mid - preset_lo);
            2'b10: return preset_mid;
            2'b11: return preset_mid + scale * (preset_hi - preset_mid);
            default: return preset_mid;
        endcase
    endfunction

    task automatic check(input logic [6:0] code);
        if ($isunknown(code)) $error("pump model: pump code is unknown at %0t", $realtime);
    endtask
endmodule
