// Phase detector model

`timescale 1ns / 1fs

// Tri-state detector, as net charge a cycle against phase error
module nundax_detector_model;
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
