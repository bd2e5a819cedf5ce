// Loop filter model

`timescale 1ns / 1fs

// Second-order passive filter, which holds vctrl
module nundax_filter_model;
    real r1, c1, c2;
    bit  outside = 1'b0;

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

    // Flag vctrl outside the window that its readers were fitted over, once per excursion
    task automatic check(input real v, input real low, input real high);
        bit now_outside;
        now_outside = v < low - 1e-6 || v > high + 1e-6;
        if (now_outside && !outside)
            $error("filter model: vctrl %.4f V outside the fitted window %.3f to %.3f V at %0t", v, low, high, $realtime);
        outside = now_outside;
    endtask
endmodule
