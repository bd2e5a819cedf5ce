// Loop model top

`timescale 1ns / 1fs

// Analog blocks joined around the ring's phase
module nundax_analog_model #(
    parameter        PARAMETERS = "",
    parameter real   RING_ERROR = 0.0,
    parameter bit    PHASES     = 1'b0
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
    output real        ring_hz,
    output logic [7:0] phases
);
    localparam real SLICE_NS = 8.0;

    nundax_ring_model #(.RING_ERROR(RING_ERROR)) ring ();
    nundax_pump_model cp ();
    nundax_detector_model pfd ();
    nundax_filter_model filter ();
    nundax_divider_model divider ();
    nundax_bias_model bias ();
    nundax_phase_buffer_model buffers ();

    // Loop state: C2 and C1 voltages, ring phase in cycles, drive into vctrl
    real    v, v1;
    real    phase = 0.0;
    real    state_ns = 0.0;
    real    drive_a = 0.0;
    bit     preset_on = 1'b1;
    real    preset_volts;
    bit     ready = 1'b0;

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
        cp.ib_cp = 0.0;
        pfd.points = 0;
        ring.points = 0;
        ring.ib_vtoi = 0.0;
        bias.ib_cp = 0.0;
        bias.ib_vtoi = 0.0;
        bias.vbn = 0.0;
        buffers.points = 0;
        buffers.vbn = 0.0;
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
            else if (parameter_key == "pump_ib_cp") cp.ib_cp = number();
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
            else if (parameter_key == "bias_ib_cp") bias.ib_cp = number();
            else if (parameter_key == "bias_ib_vtoi") bias.ib_vtoi = number();
            else if (parameter_key == "bias_vbn") bias.vbn = number();
            else if (parameter_key == "ring_ib_vtoi") ring.ib_vtoi = number();
            else if (parameter_key == "phase_buffer_vbn") buffers.vbn = number();
            else if (parameter_key == "phase_buffer") begin
                if (buffers.points >= buffers.MAX_POINTS)
                    $fatal(1, "nundax_analog_model: more than %0d phase_buffer lines in %s", buffers.MAX_POINTS, path);
                buffers.hertz[buffers.points] = number();
                buffers.phase_ns[buffers.points] = number();
                buffers.divider_ns[buffers.points] = number();
                if (buffers.points > 0 && buffers.hertz[buffers.points] <= buffers.hertz[buffers.points - 1])
                    $fatal(1, "nundax_analog_model: phase_buffer lines do not rise in frequency in %s", path);
                buffers.points++;
            end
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
        if (bias.ib_cp <= 0.0 || bias.ib_vtoi <= 0.0 || bias.vbn <= 0.0 || cp.ib_cp <= 0.0 || ring.ib_vtoi <= 0.0
            || buffers.vbn <= 0.0 || buffers.points < 2)
            $fatal(1, "nundax_analog_model: %s lacks the bias or phase buffer figures", path);
    endtask

    // Ring frequency with the current band
    // Before reset has set the band, the ring runs in the register's reset band
    logic [5:0] known_band = 6'd32;

    function automatic real frequency(input real volts);
        return ring.frequency($isunknown(band) ? known_band : band, volts);
    endfunction

    // Window of vctrl over which the ring and, while it drives, the pump were fitted
    function automatic real window_low(input bit pumping);
        if (pumping && cp.volts[0] > ring.volts[0]) return cp.volts[0];
        return ring.volts[0];
    endfunction

    function automatic real window_high(input bit pumping);
        if (pumping && cp.volts[cp.points - 1] < ring.volts[ring.points - 1]) return cp.volts[cp.points - 1];
        return ring.volts[ring.points - 1];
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
            ring.check(band);
            if (!preset_on && cp_en) cp.check(pump);
            filter.check(v, window_low(!preset_on && cp_en), window_high(!preset_on && cp_en));
            buffers.check(ring_hz);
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
        else drive_a = cp.offset_now_a() + pulse_a;
    endtask

    // Start-up
    initial begin
        ring.defaults();
        cp.defaults();
        pfd.defaults();
        filter.defaults();
        divider.defaults();
        bias.defaults();
        buffers.defaults();
        if (PARAMETERS != "") load(PARAMETERS);

        // Let the pump, ring and buffers read the bias
        bias.check();
        cp.follow(bias.ib_cp);
        ring.follow(bias.ib_vtoi);
        buffers.follow(bias.vbn);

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
        phases = 8'h00;
        schedule();
        ready = 1'b1;
    end

    // Phases, only with PHASES set, because they cost sixteen events a ring cycle. Tap k
    // lags tap 0 by k/8 of a cycle, and phases k + 4 take tap k with its inputs swapped.
    initial if (PHASES) begin
        longint step;
        real    dt_ns, hertz;
        logic [7:0] levels;
        wait (ready);
        step = longint'($floor(16.0 * (phase + cycles_after($realtime - state_ns)))) + 1;
        forever begin
            hertz = frequency(volts_after($realtime - state_ns));
            while (hertz <= 0.0) begin
                #1;
                hertz = frequency(volts_after($realtime - state_ns));
            end
            dt_ns = (step / 16.0 - phase - cycles_after($realtime - state_ns)) / hertz * 1e9;
            if (dt_ns > 0.0) #(dt_ns);
            for (int k = 0; k < 8; k++) levels[k] = ((step - 2 * k) & 15) < 8;
            phases <= #(buffers.phase_delay_ns(frequency(volts_after($realtime - state_ns)))) levels;
            step++;
        end
    end

    // Ring reaches a target phase
    always @(wake_token) begin
        if (wake_pending && $realtime >= wake_ns - 1e-6) begin
            wake_pending = 1'b0;
            advance();
            if (target_is_end) begin
                division_start = target;
                divisions++;
                div_clk <= #(buffers.divider_delay_ns(ring_hz) + divider.delay_ns) 1'b1;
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
                div_clk <= #(buffers.divider_delay_ns(ring_hz) + divider.delay_ns) 1'b0;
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
    // The curve was measured at the fit's ib_cp, so it is scaled to the pump's present current.
    task automatic detector_step();
        real scale, delivered, wanted, error_ns;
        logic [6:0] curve_code;
        curve_code = 7'($rtoi(pfd.code));
        if (up_on && !down_on) set_drive(cp.up_a(pump, v));
        else if (down_on && !up_on) set_drive(-cp.down_a(pump, v));
        else begin
            error_ns = down_ns - up_ns;
            last_error_ns = error_ns;
            if (error_ns >= 0.0) begin
                delivered = cp.up_a(pump, v) * error_ns * 1e-9;
                scale = cp.up_a(pump, v) / cp.fitted_a(0, curve_code, cp.preset_mid);
            end else begin
                delivered = -cp.down_a(pump, v) * (-error_ns) * 1e-9;
                scale = cp.down_a(pump, v) / cp.fitted_a(1, curve_code, cp.preset_mid);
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
