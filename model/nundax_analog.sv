// Nundax analog real-number model

`timescale 1ns / 1fs

// Ring and V-to-I converter
module nundax_ring_model #(
    parameter real RING_ERROR = 0.0
);
    localparam int BANDS = 64;
    localparam int MAX_POINTS = 8;

    real volts [0:MAX_POINTS-1];
    real hertz [0:BANDS*MAX_POINTS-1];
    int  points;
    bit  outside = 1'b0;

    // Set the typical figures. Every band follows f_mid (1 + 0.0988 dv - 0.01 dv^2) over
    // v_mid +- 0.44 V, through the band-35 and band-46 lock points of the presets bench.
    task automatic defaults();
        real anchor_band [0:3];
        real anchor_hz [0:3];
        real middle, dv;
        anchor_band = '{0.0, 35.0, 46.0, 63.0};
        anchor_hz = '{2.010e9, 2.8044e9, 3.190e9, 3.914e9};
        points = 3;
        volts[0] = 0.76;
        volts[1] = 1.2;
        volts[2] = 1.64;
        for (int band = 0; band < BANDS; band++) begin
            int segment;
            segment = band <= 35 ? 0 : band <= 46 ? 1 : 2;
            middle = anchor_hz[segment] * (anchor_hz[segment + 1] / anchor_hz[segment])
                     ** ((band - anchor_band[segment]) / (anchor_band[segment + 1] - anchor_band[segment]));
            for (int k = 0; k < 3; k++) begin
                dv = volts[k] - 1.2;
                hertz[band * MAX_POINTS + k] = middle * (1.0 + 0.0988 * dv - 0.01 * dv * dv);
            end
        end
    endtask

    // Interpolate a quadratic through the three nearest points
    function automatic real frequency(input logic [5:0] band, input real v);
        int first, base;
        real x0, x1, x2, y0, y1, y2;
        if ($isunknown(band)) return 0.0;
        first = 0;
        while (first + 3 < points && v > volts[first + 2]) first++;
        base = band * MAX_POINTS + first;
        x0 = volts[first];
        x1 = volts[first + 1];
        x2 = volts[first + 2];
        y0 = hertz[base];
        y1 = hertz[base + 1];
        y2 = hertz[base + 2];
        return (1.0 + RING_ERROR) * (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
                                   + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
                                   + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)));
    endfunction

    // Flag a control voltage outside the fitted window, once per excursion
    task automatic check(input logic [5:0] band, input real v);
        bit now_outside;
        if ($isunknown(band)) $error("ring model: band is unknown at %0t", $realtime);
        now_outside = v < volts[0] - 1e-6 || v > volts[points - 1] + 1e-6;
        if (now_outside && !outside)
            $error("ring model: vctrl %.4f V outside the fitted window %.3f to %.3f V at %0t",
                   v, volts[0], volts[points - 1], $realtime);
        outside = now_outside;
    endtask
endmodule

// Charge pump with its preset generator and window comparators
module nundax_cp_model;
    localparam int MAX_CODES = 8;
    localparam int MAX_POINTS = 8;

    real volts [0:MAX_POINTS-1];
    real codes [0:MAX_CODES-1];
    real up [0:MAX_CODES*MAX_POINTS-1];
    real down [0:MAX_CODES*MAX_POINTS-1];
    int  points, code_count, up_rows, down_rows;
    real offset_a;
    real vdd;
    real preset_lo, preset_mid, preset_hi, preset_tau_ns;
    real low_threshold, high_threshold, hysteresis;
    bit  outside = 1'b0;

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

    // Current of one side at a code, per unit interpolated between the measured codes
    function automatic real current(input int which, input logic [6:0] code, input real v);
        int k;
        real units, share, left, right, headroom;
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
    endfunction

    function automatic real up_a(input logic [6:0] code, input real v);
        return current(0, code, v);
    endfunction

    function automatic real down_a(input logic [6:0] code, input real v);
        return current(1, code, v);
    endfunction

    function automatic real preset_level(input logic [1:0] preset);
        case (preset)
            2'b01: return preset_lo;
            2'b10: return preset_mid;
            2'b11: return preset_hi;
            default: return preset_mid;
        endcase
    endfunction

    // Flag a pump code or control voltage the fit does not cover, once per excursion
    task automatic check(input logic [6:0] code, input real v);
        bit now_outside;
        if ($isunknown(code)) $error("pump model: pump code is unknown at %0t", $realtime);
        now_outside = v < volts[0] - 1e-6 || v > volts[points - 1] + 1e-6;
        if (now_outside && !outside)
            $error("pump model: vctrl %.4f V outside the fitted window %.3f to %.3f V at %0t",
                   v, volts[0], volts[points - 1], $realtime);
        outside = now_outside;
    endtask
endmodule

// Tri-state detector, as net charge a cycle against phase error
module nundax_pfd_model;
    localparam int MAX_POINTS = 64;

    real errors_ns [0:MAX_POINTS-1];
    real charges_fc [0:MAX_POINTS-1];
    int  points;
    real code;
    real reset_ns;
    real up_far_a, down_far_a;

    // Set the typical figures: a straight curve at 50 uA and a 0.4 ns reset pulse
    task automatic defaults();
        code = 39.0;
        reset_ns = 0.4;
        points = 3;
        errors_ns[0] = -2.0;
        errors_ns[1] = 0.0;
        errors_ns[2] = 2.0;
        charges_fc[0] = -100.0;
        charges_fc[1] = 0.0;
        charges_fc[2] = 100.0;
        up_far_a = 50e-6;
        down_far_a = 50e-6;
    endtask

    // Net charge at the curve's code, extended beyond the sweep at the far slopes
    function automatic real charge_fc(input real error_ns);
        int k;
        if (error_ns <= errors_ns[0])
            return charges_fc[0] + down_far_a * 1e6 * (error_ns - errors_ns[0]);
        if (error_ns >= errors_ns[points - 1])
            return charges_fc[points - 1] + up_far_a * 1e6 * (error_ns - errors_ns[points - 1]);
        k = 0;
        while (error_ns > errors_ns[k + 1]) k++;
        return charges_fc[k] + (charges_fc[k + 1] - charges_fc[k]) * (error_ns - errors_ns[k])
                               / (errors_ns[k + 1] - errors_ns[k]);
    endfunction
endmodule

// Second-order passive filter
module nundax_filter_model;
    real r1, c1, c2;

    task automatic defaults();
        r1 = 14.6e3;
        c1 = 55e-12;
        c2 = 2.2e-12;
    endtask

    // Voltage on C2 after dt_ns of a constant current into vctrl, from the exact solution
    function automatic real vctrl_after(input real dt_ns, input real current, input real v, input real v1);
        real total, series_c, difference, settled, charge;
        total = c1 + c2;
        series_c = c1 * c2 / total;
        charge = c1 * v1 + c2 * v + current * dt_ns * 1e-9;
        settled = current * r1 * c1 / total;
        difference = settled + (v - v1 - settled) * $exp(-dt_ns * 1e-9 / (r1 * series_c));
        return (charge + c1 * difference) / total;
    endfunction

    // Voltage on C1 after the same step
    function automatic real c1_after(input real dt_ns, input real current, input real v, input real v1);
        real total, series_c, difference, settled, charge;
        total = c1 + c2;
        series_c = c1 * c2 / total;
        charge = c1 * v1 + c2 * v + current * dt_ns * 1e-9;
        settled = current * r1 * c1 / total;
        difference = settled + (v - v1 - settled) * $exp(-dt_ns * 1e-9 / (r1 * series_c));
        return (charge - c2 * difference) / total;
    endfunction
endmodule

// Divider and phase buffers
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

module nundax_analog_model #(
    parameter        PARAMETERS = "",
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
    localparam real SLICE_NS = 8.0;

    nundax_ring_model #(.RING_ERROR(RING_ERROR)) ring ();
    nundax_cp_model cp ();
    nundax_pfd_model pfd ();
    nundax_filter_model filter ();
    nundax_divider_model divider ();

    // Loop state: C2 and C1 voltages, ring phase in cycles, drive into vctrl
    real    v, v1;
    real    phase = 0.0;
    real    state_ns = 0.0;
    real    drive_a = 0.0;
    bit     preset_on = 1'b1;
    real    preset_volts;

    // Division state
    real    division_start = 0.0;
    real    target = 0.0;
    bit     target_is_end = 1'b0;
    int     modulus = 22;
    real    wake_ns = 0.0;
    bit     wake_pending = 1'b0;
    int     wake_token = 0;
    int     wake_count = 0;
    int     divisions = 0;
    bit     p_unknown = 1'b0;

    // Detector state
    bit     up_on = 1'b0, down_on = 1'b0, in_reset = 1'b0;
    real    up_ns, down_ns;
    real    reset_end_ns = 0.0;
    int     reset_token = 0;
    int     reset_count = 0;
    real    last_error_ns = 0.0;
    bit     started = 1'b0;
    real    reference_phase = 0.0;
    real    reference_ns = 0.0;

    // Read a parameter file of name-value lines
    int    parameter_file;
    string parameter_key;

    function automatic real number();
        real value;
        if ($fscanf(parameter_file, "%f", value) != 1)
            $fatal(1, "nundax_analog_model: unreadable value after %s in %s", parameter_key, PARAMETERS);
        return value;
    endfunction

    task automatic load(input string path);
        int count, band_index, row_index;
        string rest;
        parameter_file = $fopen(path, "r");
        if (parameter_file == 0) $fatal(1, "nundax_analog_model: cannot open parameter file %s", path);
        cp.code_count = 0;
        pfd.points = 0;
        ring.points = 0;
        while (!$feof(parameter_file)) begin
            count = $fscanf(parameter_file, "%s", parameter_key);
            if (count != 1) continue;
            if (parameter_key.substr(0, 0) == "#") begin
                count = $fgets(rest, parameter_file);
                continue;
            end
            if (parameter_key == "vdd") cp.vdd = number();
            else if (parameter_key == "preset_lo") cp.preset_lo = number();
            else if (parameter_key == "preset_mid") cp.preset_mid = number();
            else if (parameter_key == "preset_hi") cp.preset_hi = number();
            else if (parameter_key == "preset_tau_ns") cp.preset_tau_ns = number();
            else if (parameter_key == "low_threshold") cp.low_threshold = number();
            else if (parameter_key == "high_threshold") cp.high_threshold = number();
            else if (parameter_key == "hysteresis") cp.hysteresis = number();
            else if (parameter_key == "offset_a") cp.offset_a = number();
            else if (parameter_key == "pump_volts") begin
                cp.points = $rtoi(number());
                for (int k = 0; k < cp.points; k++) cp.volts[k] = number();
                cp.up_rows = 0;
                cp.down_rows = 0;
            end else if (parameter_key == "pump_up") begin
                row_index = cp.up_rows;
                cp.codes[row_index] = number();
                for (int k = 0; k < cp.points; k++) cp.up[row_index * 8 + k] = number();
                cp.up_rows++;
                cp.code_count = cp.up_rows;
            end else if (parameter_key == "pump_down") begin
                row_index = cp.down_rows;
                if (number() != cp.codes[row_index])
                    $fatal(1, "nundax_analog_model: pump_down rows differ in code from pump_up in %s", path);
                for (int k = 0; k < cp.points; k++) cp.down[row_index * 8 + k] = number();
                cp.down_rows++;
            end else if (parameter_key == "detector_code") pfd.code = number();
            else if (parameter_key == "detector_reset_ns") pfd.reset_ns = number();
            else if (parameter_key == "detector_far_a") begin
                pfd.up_far_a = number();
                pfd.down_far_a = number();
            end else if (parameter_key == "detector") begin
                pfd.errors_ns[pfd.points] = number();
                pfd.charges_fc[pfd.points] = number();
                pfd.points++;
            end else if (parameter_key == "filter_r1") filter.r1 = number();
            else if (parameter_key == "filter_c1") filter.c1 = number();
            else if (parameter_key == "filter_c2") filter.c2 = number();
            else if (parameter_key == "divider_delay_ns") divider.delay_ns = number();
            else if (parameter_key == "ring_volts") begin
                ring.points = $rtoi(number());
                for (int k = 0; k < ring.points; k++) ring.volts[k] = number();
            end else if (parameter_key == "ring") begin
                band_index = $rtoi(number());
                if (band_index < 0 || band_index > 63 || ring.points < 3)
                    $fatal(1, "nundax_analog_model: ring line for band %0d in %s", band_index, path);
                for (int k = 0; k < ring.points; k++) ring.hertz[band_index * 8 + k] = number();
            end else count = $fgets(rest, parameter_file);
        end
        $fclose(parameter_file);
        if (ring.points < 3 || cp.points < 2 || pfd.points < 2 || cp.up_rows < 1 || cp.up_rows != cp.down_rows)
            $fatal(1, "nundax_analog_model: %s lacks ring, pump or detector tables", path);
    endtask

    // Ring frequency with the current band
    // Before reset has set the band, the ring runs in the register's reset band
    logic [5:0] known_band = 6'd32;

    function automatic real frequency(input real volts);
        return ring.frequency($isunknown(band) ? known_band : band, volts);
    endfunction

    // Control voltage after dt_ns under the present drive
    function automatic real volts_after(input real dt_ns);
        if (preset_on) return preset_volts + (v - preset_volts) * $exp(-dt_ns / cp.preset_tau_ns);
        return filter.vctrl_after(dt_ns, drive_a, v, v1);
    endfunction

    // Ring cycles over the next dt_ns, by Simpson's rule on slices
    function automatic real cycles_after(input real dt_ns);
        real sum, slice, start, here, middle, there;
        int count;
        count = $rtoi(dt_ns / SLICE_NS) + 1;
        slice = dt_ns / count;
        sum = 0.0;
        here = frequency(volts_after(0.0));
        for (int k = 0; k < count; k++) begin
            start = k * slice;
            middle = frequency(volts_after(start + slice / 2));
            there = frequency(volts_after(start + slice));
            sum += slice * 1e-9 * (here + 4.0 * middle + there) / 6.0;
            here = there;
        end
        return sum;
    endfunction

    // Integrate the state up to now
    task automatic advance();
        real now_ns, dt_ns, next_v, next_v1;
        now_ns = $realtime;
        dt_ns = now_ns - state_ns;
        if (dt_ns > 0.0) begin
            phase += cycles_after(dt_ns);
            next_v = volts_after(dt_ns);
            if (preset_on) next_v1 = preset_volts + (v1 - preset_volts) * $exp(-dt_ns / cp.preset_tau_ns);
            else next_v1 = filter.c1_after(dt_ns, drive_a, v, v1);
            v = next_v;
            v1 = next_v1;
            state_ns = now_ns;
        end
        vctrl = v;
        ring_hz = frequency(v);
        if (v < cp.low_threshold - cp.hysteresis / 2) vctrl_low = 1'b1;
        else if (v > cp.low_threshold + cp.hysteresis / 2) vctrl_low = 1'b0;
        if (v > cp.high_threshold + cp.hysteresis / 2) vctrl_high = 1'b1;
        else if (v < cp.high_threshold - cp.hysteresis / 2) vctrl_high = 1'b0;
        if (started) begin
            ring.check(band, v);
            if (!preset_on && cp_en) cp.check(pump, v);
        end
    endtask

    // Predict when the ring reaches the next target phase and set a wake-up there
    task automatic schedule();
        real remaining, dt_ns, hertz;
        remaining = target - phase;
        if (remaining <= 0.0) dt_ns = 0.0;
        else begin
            hertz = frequency(v);
            if (hertz <= 0.0) $fatal(1, "nundax_analog_model: ring stopped at vctrl %.4f V", v);
            dt_ns = remaining / hertz * 1e9;
            dt_ns = dt_ns * remaining / cycles_after(dt_ns);
            dt_ns += (remaining - cycles_after(dt_ns)) / frequency(volts_after(dt_ns)) * 1e9;
            if (dt_ns < 0.0) dt_ns = 0.0;
        end
        wake_ns = $realtime + dt_ns;
        wake_pending = 1'b1;
        wake_count++;
        wake_token <= #(dt_ns) wake_count;
    endtask

    // Set the drive into vctrl from the preset and detector state
    task automatic set_drive(input real pulse_a);
        preset_on = preset != 2'b00;
        preset_volts = cp.preset_level(preset);
        if (preset_on || !cp_en) drive_a = 0.0;
        else drive_a = cp.offset_a + pulse_a;
    endtask

    // Start-up
    initial begin
        ring.defaults();
        cp.defaults();
        pfd.defaults();
        filter.defaults();
        divider.defaults();
        if (PARAMETERS != "") load(PARAMETERS);
        v = cp.preset_mid;
        v1 = cp.preset_mid;
        preset_volts = cp.preset_mid;
        div_clk = 1'b0;
        vctrl_low = 1'b0;
        vctrl_high = 1'b0;
        vctrl = v;
        ring_hz = frequency(v);
        target = divider.sample_cycles;
        target_is_end = 1'b0;
        schedule();
    end

    // Ring reaches a target phase
    always @(wake_token) begin
        if (wake_pending && $realtime >= wake_ns - 1e-6) begin
            wake_pending = 1'b0;
            advance();
            if (target_is_end) begin
                division_start = target;
                divisions++;
                div_clk <= #(divider.delay_ns) 1'b1;
                target = division_start + divider.sample_cycles;
                target_is_end = 1'b0;
            end else begin
                if ($isunknown(p)) begin
                    if (started && !p_unknown) $error("divider model: p is unknown at %0t", $realtime);
                    p_unknown = 1'b1;
                end else begin
                    modulus = 16 + p;
                    p_unknown = 1'b0;
                end
                div_clk <= #(divider.delay_ns) 1'b0;
                target = division_start + modulus;
                target_is_end = 1'b1;
            end
            schedule();
        end
    end

    // Reference edge sets up
    // Inputs are checked from the first reference edge at which all of them are known
    always @(posedge ref_clk) begin
        if (!$isunknown({cp_en, preset, pump, band, p})) started = 1'b1;
        advance();
        reference_phase = phase;
        reference_ns = $realtime;
        if (cp_en && !in_reset && !up_on) begin
            up_on = 1'b1;
            up_ns = $realtime;
            detector_step();
        end
        schedule();
    end

    // Divided edge sets down
    always @(posedge div_clk) begin
        advance();
        if (cp_en && !in_reset && !down_on) begin
            down_on = 1'b1;
            down_ns = $realtime;
            detector_step();
        end
        schedule();
    end

    // Drive the pump from the detector state. Once both edges are in, the reset pulse carries what is
    // left of the measured net charge for this phase error, so the cycle's total follows the curve.
    task automatic detector_step();
        real scale, delivered, wanted, error_ns;
        if (up_on && !down_on) set_drive(cp.up_a(pump, v));
        else if (down_on && !up_on) set_drive(-cp.down_a(pump, v));
        else begin
            error_ns = down_ns - up_ns;
            last_error_ns = error_ns;
            if (error_ns >= 0.0) begin
                delivered = cp.up_a(pump, v) * error_ns * 1e-9;
                scale = cp.up_a(pump, v) / cp.up_a(7'($rtoi(pfd.code)), cp.preset_mid);
            end else begin
                delivered = -cp.down_a(pump, v) * (-error_ns) * 1e-9;
                scale = cp.down_a(pump, v) / cp.down_a(7'($rtoi(pfd.code)), cp.preset_mid);
            end
            wanted = pfd.charge_fc(error_ns) * 1e-15 * scale;
            set_drive((wanted - delivered) / (pfd.reset_ns * 1e-9));
            in_reset = 1'b1;
            reset_end_ns = $realtime + pfd.reset_ns;
            reset_count++;
            reset_token <= #(pfd.reset_ns) reset_count;
        end
    endtask

    // Reset pulse ends
    always @(reset_token) begin
        if (in_reset && $realtime >= reset_end_ns - 1e-6) begin
            advance();
            in_reset = 1'b0;
            up_on = 1'b0;
            down_on = 1'b0;
            set_drive(0.0);
            schedule();
        end
    end

    // Controls change
    always @(cp_en or preset or band or pump) begin
        advance();
        if (!$isunknown(band)) known_band = band;
        if (!cp_en) begin
            up_on = 1'b0;
            down_on = 1'b0;
            in_reset = 1'b0;
        end
        if ($isunknown(preset) && started) $error("pump model: preset is unknown at %0t", $realtime);
        if (!up_on && !down_on) set_drive(0.0);
        else begin
            preset_on = preset != 2'b00;
            preset_volts = cp.preset_level(preset);
            if (preset_on || !cp_en) drive_a = 0.0;
        end
        schedule();
    end
endmodule
