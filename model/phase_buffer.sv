// Phase buffer model

`timescale 1ns / 1fs

// CML buffers from the ring's taps to the eight phases and to the divider's input
module nundax_phase_buffer_model;
    localparam int MAX_POINTS = 8;

    // The delays hold at the fit's vbn only, within this many volts
    localparam real VBN_TOLERANCE = 0.02;

    // Allow the ring this far beyond the fitted span, because the buffer deck loads vbn more
    // stiffly than the ring deck and so runs the same band about 1% apart
    localparam real SPAN_MARGIN = 0.02;

    real hertz [0:MAX_POINTS-1];
    real phase_ns [0:MAX_POINTS-1];
    real divider_ns [0:MAX_POINTS-1];
    int  points;
    real vbn;
    bit  outside = 1'b0;

    // Set the typical figures of the buffer fit
    task automatic defaults();
        points = 3;
        hertz = '{1.841e9, 2.768e9, 5.200e9, 0.0, 0.0, 0.0, 0.0, 0.0};
        phase_ns = '{0.01675, 0.01609, 0.01461, 0.0, 0.0, 0.0, 0.0, 0.0};
        divider_ns = '{0.00465, 0.00462, 0.00454, 0.0, 0.0, 0.0, 0.0, 0.0};
        vbn = 0.9618;
    endtask

    // Interpolate a delay linearly in the ring's frequency, held at the ends
    function automatic real delay(input bit to_divider, input real hz);
        int k;
        real left, right;
        if (hz <= hertz[0]) return to_divider ? divider_ns[0] : phase_ns[0];
        if (hz >= hertz[points - 1]) return to_divider ? divider_ns[points - 1] : phase_ns[points - 1];
        k = 0;
        while (hz > hertz[k + 1]) k++;
        left = to_divider ? divider_ns[k] : phase_ns[k];
        right = to_divider ? divider_ns[k + 1] : phase_ns[k + 1];
        return left + (right - left) * (hz - hertz[k]) / (hertz[k + 1] - hertz[k]);
    endfunction

    function automatic real phase_delay_ns(input real hz);
        return delay(1'b0, hz);
    endfunction

    function automatic real divider_delay_ns(input real hz);
        return delay(1'b1, hz);
    endfunction

    // Flag the bias cell's vbn when the delays no longer hold for it
    task automatic follow(input real bias_vbn);
        if (!(bias_vbn > vbn - VBN_TOLERANCE && bias_vbn < vbn + VBN_TOLERANCE))
            $error("phase buffer model: vbn %.4f V is more than %.0f mV from the buffer fit's %.4f V",
                   bias_vbn, VBN_TOLERANCE * 1e3, vbn);
    endtask

    // Flag a ring frequency outside the fitted span, once per excursion
    task automatic check(input real hz);
        bit now_outside;
        now_outside = hz < hertz[0] * (1.0 - SPAN_MARGIN) || hz > hertz[points - 1] * (1.0 + SPAN_MARGIN);
        if (now_outside && !outside)
            $error("phase buffer model: ring at %.4f GHz outside the fitted span %.4f to %.4f GHz at %0t",
                   hz * 1e-9, hertz[0] * 1e-9, hertz[points - 1] * 1e-9, $realtime);
        outside = now_outside;
    endtask
endmodule
